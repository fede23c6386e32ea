Crossings
=========

Written by ``crossings/record.py`` from the logs of ``make crossings``; do not
edit by hand. Each block's shortest bench ran on the schematic at four
crossings that no signed-off corner covers. Mismatch rows took five samples
here, not thirty. The runs were made at commit a92d4e1.

.. list-table::
   :header-rows: 1
   :widths: 20 25 10 45

   * - Crossing
     - Row
     - Result
     - Figure
   * - ss_cold_high_supply
     - ``noise_b``
     - met
     - 1.99514 pA rms (at most 5) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``ctrl_phase_margin``
     - met
     - 72.0937 deg (at least 55) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``int_phase_margin``
     - met
     - 107.914 deg (at least 45) at ss_cold_high_supply; 2 values from 107.91 to 108.17
   * - ss_cold_high_supply
     - ``vwe_phase_margin``
     - met
     - 75.8167 deg (at least 45) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``vdump_phase_margin``
     - met
     - 57.8796 deg (at least 45) at ss_cold_high_supply; 3 values from 57.88 to 58.586
   * - ss_cold_high_supply
     - ``bias_startup``
     - met
     - 0.2175 us (at most 20) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``supply_rejection_we``
     - met
     - 0.00719079 pA/mV (at most 1) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``level_shift_window``
     - met
     - 0.0469 ns (at least -0.3, at most 0.3) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``level_shift_swing``
     - met
     - 3.6 V (at least 2.9) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``integrator_reset_we_held``
     - met
     - 2.51092 mV (at most 10) at ss_cold_high_supply; 4 values from 2.0087 to 2.5109
   * - ss_cold_high_supply
     - ``integrator_reset_low_rs``
     - met
     - 68.1173 deg (at least 45) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``integrator_reset_residue``
     - met
     - 398.148 fC (at least -500, at most 500) at ss_cold_high_supply; 2 values from -396.52 to 398.15
   * - ss_cold_high_supply
     - ``comparator_kick_we``
     - met
     - 0.209 mV (at most 5) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``comparator_decision_time``
     - met
     - 5.935 ns (at most 15) at ss_cold_high_supply
   * - ss_cold_high_supply (5 samples)
     - ``copy_match_random``
     - met
     - -1.335822 % (at least -1.5, at most 1.5) at ss_cold_high_supply, 3sigma of 5 samples; 2 values from -1.3358 to 1.0582
   * - ss_cold_high_supply (5 samples)
     - ``comparator_threshold``
     - met
     - -1.76275 mV (at least -3.75, at most 3.75) at ss_cold_high_supply, 3sigma of 5 samples; 2 values from -1.7628 to 1.4911
   * - ff_hot_low_supply
     - ``noise_b``
     - met
     - 1.93862 pA rms (at most 5) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``ctrl_phase_margin``
     - met
     - 70.7914 deg (at least 55) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``int_phase_margin``
     - met
     - 114.605 deg (at least 45) at ff_hot_low_supply; 2 values from 114.61 to 117.61
   * - ff_hot_low_supply
     - ``vwe_phase_margin``
     - met
     - 71.6977 deg (at least 45) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``vdump_phase_margin``
     - met
     - 57.3188 deg (at least 45) at ff_hot_low_supply; 3 values from 57.319 to 57.69
   * - ff_hot_low_supply
     - ``bias_startup``
     - met
     - 0.2525 us (at most 20) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``supply_rejection_we``
     - met
     - 0.0109748 pA/mV (at most 1) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``level_shift_window``
     - met
     - 0.0038 ns (at least -0.3, at most 0.3) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``level_shift_swing``
     - met
     - 2.99999 V (at least 2.9) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``integrator_reset_we_held``
     - met
     - 4.28038 mV (at most 10) at ff_hot_low_supply; 4 values from 2.7309 to 4.2804
   * - ff_hot_low_supply
     - ``integrator_reset_low_rs``
     - met
     - 55.3038 deg (at least 45) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``integrator_reset_residue``
     - met
     - -273.666 fC (at least -500, at most 500) at ff_hot_low_supply; 2 values from -273.67 to 272.52
   * - ff_hot_low_supply
     - ``comparator_kick_we``
     - met
     - 0.28 mV (at most 5) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``comparator_decision_time``
     - met
     - 5.72 ns (at most 15) at ff_hot_low_supply
   * - ff_hot_low_supply (5 samples)
     - ``copy_match_random``
     - met
     - -1.157843 % (at least -1.5, at most 1.5) at ff_hot_low_supply, 3sigma of 5 samples; 2 values from -1.1578 to 0.89834
   * - ff_hot_low_supply (5 samples)
     - ``comparator_threshold``
     - met
     - -1.822631 mV (at least -3.75, at most 3.75) at ff_hot_low_supply, 3sigma of 5 samples; 2 values from -1.8226 to 1.701
   * - ss_passives_low
     - ``noise_b``
     - met
     - 1.92604 pA rms (at most 5) at ss_passives_low
   * - ss_passives_low
     - ``ctrl_phase_margin``
     - met
     - 73.178 deg (at least 55) at ss_passives_low
   * - ss_passives_low
     - ``int_phase_margin``
     - met
     - 105.581 deg (at least 45) at ss_passives_low; 2 values from 105.58 to 106.04
   * - ss_passives_low
     - ``vwe_phase_margin``
     - met
     - 68.2071 deg (at least 45) at ss_passives_low
   * - ss_passives_low
     - ``vdump_phase_margin``
     - met
     - 56.905 deg (at least 45) at ss_passives_low; 3 values from 56.905 to 57.16
   * - ss_passives_low
     - ``bias_startup``
     - met
     - 0.245712 us (at most 20) at ss_passives_low
   * - ss_passives_low
     - ``supply_rejection_we``
     - met
     - 0.00922346 pA/mV (at most 1) at ss_passives_low
   * - ss_passives_low
     - ``level_shift_window``
     - met
     - 0.0431 ns (at least -0.3, at most 0.3) at ss_passives_low
   * - ss_passives_low
     - ``level_shift_swing``
     - met
     - 3 V (at least 2.9) at ss_passives_low
   * - ss_passives_low
     - ``integrator_reset_we_held``
     - met
     - 3.98284 mV (at most 10) at ss_passives_low; 4 values from 2.8668 to 3.9828
   * - ss_passives_low
     - ``integrator_reset_low_rs``
     - met
     - 64.9623 deg (at least 45) at ss_passives_low
   * - ss_passives_low
     - ``integrator_reset_residue``
     - met
     - -259.591 fC (at least -500, at most 500) at ss_passives_low; 2 values from -259.59 to 256.82
   * - ss_passives_low
     - ``comparator_kick_we``
     - met
     - 0.069 mV (at most 5) at ss_passives_low
   * - ss_passives_low
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ss_passives_low
   * - ss_passives_low
     - ``comparator_decision_time``
     - met
     - 6.73 ns (at most 15) at ss_passives_low
   * - ss_passives_low (5 samples)
     - ``copy_match_random``
     - met
     - -1.358276 % (at least -1.5, at most 1.5) at ss_passives_low, 3sigma of 5 samples; 2 values from -1.3583 to 1.0328
   * - ss_passives_low (5 samples)
     - ``comparator_threshold``
     - met
     - -1.807977 mV (at least -3.75, at most 3.75) at ss_passives_low, 3sigma of 5 samples; 2 values from -1.808 to 1.5262
   * - ff_passives_high
     - ``noise_b``
     - met
     - 2.01592 pA rms (at most 5) at ff_passives_high
   * - ff_passives_high
     - ``ctrl_phase_margin``
     - met
     - 69.1952 deg (at least 55) at ff_passives_high
   * - ff_passives_high
     - ``int_phase_margin``
     - met
     - 117.106 deg (at least 45) at ff_passives_high; 2 values from 117.11 to 118.89
   * - ff_passives_high
     - ``vwe_phase_margin``
     - met
     - 80.3625 deg (at least 45) at ff_passives_high
   * - ff_passives_high
     - ``vdump_phase_margin``
     - met
     - 58.4137 deg (at least 45) at ff_passives_high; 3 values from 58.414 to 58.934
   * - ff_passives_high
     - ``bias_startup``
     - met
     - 0.1825 us (at most 20) at ff_passives_high
   * - ff_passives_high
     - ``supply_rejection_we``
     - met
     - 0.00797549 pA/mV (at most 1) at ff_passives_high
   * - ff_passives_high
     - ``level_shift_window``
     - met
     - 0.0727 ns (at least -0.3, at most 0.3) at ff_passives_high
   * - ff_passives_high
     - ``level_shift_swing``
     - met
     - 3.59999 V (at least 2.9) at ff_passives_high
   * - ff_passives_high
     - ``integrator_reset_we_held``
     - met
     - 2.81225 mV (at most 10) at ff_passives_high; 4 values from 2.1643 to 2.8123
   * - ff_passives_high
     - ``integrator_reset_low_rs``
     - met
     - 58.5567 deg (at least 45) at ff_passives_high
   * - ff_passives_high
     - ``integrator_reset_residue``
     - met
     - 424.422 fC (at least -500, at most 500) at ff_passives_high; 2 values from -423.74 to 424.42
   * - ff_passives_high
     - ``comparator_kick_we``
     - met
     - 1.156 mV (at most 5) at ff_passives_high
   * - ff_passives_high
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ff_passives_high
   * - ff_passives_high
     - ``comparator_decision_time``
     - met
     - 4.988 ns (at most 15) at ff_passives_high
   * - ff_passives_high (5 samples)
     - ``copy_match_random``
     - met
     - -1.144324 % (at least -1.5, at most 1.5) at ff_passives_high, 3sigma of 5 samples; 2 values from -1.1443 to 0.91424
   * - ff_passives_high (5 samples)
     - ``comparator_threshold``
     - met
     - -1.820222 mV (at least -3.75, at most 3.75) at ff_passives_high, 3sigma of 5 samples; 2 values from -1.8202 to 1.7113

Rows not met: 0.

