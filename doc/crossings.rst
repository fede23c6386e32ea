Crossings
=========

Written by ``crossings/record.py`` from the logs of ``make crossings``; do not
edit by hand. Each block's shortest bench ran at four crossings that no
signed-off corner covers, the mismatch rows with their thirty samples, on
the netlists that signoff/channel.toml gives: the extracted control
amplifier, bias and core where a bench places them, and the schematics of
the core's parts. The runs were made at commit 3b0ffc3-dirty.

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
     - 2.00556 pA rms (at most 5) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``ctrl_phase_margin``
     - met
     - 70.612 deg (at least 55) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``int_phase_margin``
     - met
     - 107.96 deg (at least 45) at ss_cold_high_supply; 2 values from 107.96 to 108.17
   * - ss_cold_high_supply
     - ``vwe_phase_margin``
     - met
     - 75.938 deg (at least 45) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``vdump_phase_margin``
     - met
     - 61.1037 deg (at least 45) at ss_cold_high_supply; 3 values from 61.104 to 62.663
   * - ss_cold_high_supply
     - ``bias_startup``
     - met
     - 0.3125 us (at most 20) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``supply_rejection_we``
     - met
     - 0.0068822 pA/mV (at most 1) at ss_cold_high_supply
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
     - 3.22385 mV (at most 10) at ss_cold_high_supply; 4 values from 2.0577 to 3.2239
   * - ss_cold_high_supply
     - ``integrator_reset_low_rs``
     - met
     - 68.9321 deg (at least 45) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``integrator_reset_residue``
     - met
     - -427.173 fC (at least -500, at most 500) at ss_cold_high_supply; 2 values from -427.17 to 420.75
   * - ss_cold_high_supply
     - ``comparator_kick_we``
     - met
     - 0.132 mV (at most 5) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``comparator_decision_time``
     - met
     - 5.636 ns (at most 15) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``comparator_kick_we_far``
     - met
     - 0.306 mV (at most 2) at ss_cold_high_supply
   * - ss_cold_high_supply
     - ``integrator_release_we_kick``
     - met
     - 1.065 mV (at most 2) at ss_cold_high_supply; 3 values from 0.529 to 1.065
   * - ss_cold_high_supply
     - ``integrator_release_gate_off``
     - met
     - 218.468 ns (at most 500) at ss_cold_high_supply; 3 values from 218.45 to 218.47
   * - ss_cold_high_supply (30 samples)
     - ``copy_match_random``
     - met
     - 1.112503 % (at least -1.5, at most 1.5) at ss_cold_high_supply, 3sigma of 30 samples; 2 values from -1.0336 to 1.1125
   * - ss_cold_high_supply (30 samples)
     - ``comparator_threshold``
     - met
     - -2.171622 mV (at least -3.75, at most 3.75) at ss_cold_high_supply, 3sigma of 30 samples; 2 values from -2.1716 to 2.1622
   * - ff_hot_low_supply
     - ``noise_b``
     - met
     - 1.95702 pA rms (at most 5) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``ctrl_phase_margin``
     - met
     - 69.3688 deg (at least 55) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``int_phase_margin``
     - met
     - 114.621 deg (at least 45) at ff_hot_low_supply; 2 values from 114.62 to 117.61
   * - ff_hot_low_supply
     - ``vwe_phase_margin``
     - met
     - 70.56 deg (at least 45) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``vdump_phase_margin``
     - met
     - 59.7555 deg (at least 45) at ff_hot_low_supply; 3 values from 59.755 to 59.907
   * - ff_hot_low_supply
     - ``bias_startup``
     - met
     - 0.2825 us (at most 20) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``supply_rejection_we``
     - met
     - 0.011465 pA/mV (at most 1) at ff_hot_low_supply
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
     - 4.34222 mV (at most 10) at ff_hot_low_supply; 4 values from 2.8087 to 4.3422
   * - ff_hot_low_supply
     - ``integrator_reset_low_rs``
     - met
     - 55.3229 deg (at least 45) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``integrator_reset_residue``
     - met
     - -274.817 fC (at least -500, at most 500) at ff_hot_low_supply; 2 values from -274.82 to 272.88
   * - ff_hot_low_supply
     - ``comparator_kick_we``
     - met
     - 0.177 mV (at most 5) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``comparator_decision_time``
     - met
     - 5.415 ns (at most 15) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``comparator_kick_we_far``
     - met
     - 0.617 mV (at most 2) at ff_hot_low_supply
   * - ff_hot_low_supply
     - ``integrator_release_we_kick``
     - met
     - 1.142 mV (at most 2) at ff_hot_low_supply; 3 values from 0.522 to 1.142
   * - ff_hot_low_supply
     - ``integrator_release_gate_off``
     - met
     - 201.222 ns (at most 500) at ff_hot_low_supply; 3 values from 201.2 to 201.22
   * - ff_hot_low_supply (30 samples)
     - ``copy_match_random``
     - met
     - 0.9633965 % (at least -1.5, at most 1.5) at ff_hot_low_supply, 3sigma of 30 samples; 2 values from -0.91415 to 0.9634
   * - ff_hot_low_supply (30 samples)
     - ``comparator_threshold``
     - met
     - -2.647728 mV (at least -3.75, at most 3.75) at ff_hot_low_supply, 3sigma of 30 samples; 2 values from -2.6477 to 2.6305
   * - ss_passives_low
     - ``noise_b``
     - met
     - 1.93357 pA rms (at most 5) at ss_passives_low
   * - ss_passives_low
     - ``ctrl_phase_margin``
     - met
     - 71.7451 deg (at least 55) at ss_passives_low
   * - ss_passives_low
     - ``int_phase_margin``
     - met
     - 105.583 deg (at least 45) at ss_passives_low; 2 values from 105.58 to 106.04
   * - ss_passives_low
     - ``vwe_phase_margin``
     - met
     - 67.3204 deg (at least 45) at ss_passives_low
   * - ss_passives_low
     - ``vdump_phase_margin``
     - met
     - 58.7375 deg (at least 45) at ss_passives_low; 3 values from 58.737 to 59.266
   * - ss_passives_low
     - ``bias_startup``
     - met
     - 0.3225 us (at most 20) at ss_passives_low
   * - ss_passives_low
     - ``supply_rejection_we``
     - met
     - 0.00907192 pA/mV (at most 1) at ss_passives_low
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
     - 4.08232 mV (at most 10) at ss_passives_low; 4 values from 2.8891 to 4.0823
   * - ss_passives_low
     - ``integrator_reset_low_rs``
     - met
     - 64.9647 deg (at least 45) at ss_passives_low
   * - ss_passives_low
     - ``integrator_reset_residue``
     - met
     - -259.602 fC (at least -500, at most 500) at ss_passives_low; 2 values from -259.6 to 256.82
   * - ss_passives_low
     - ``comparator_kick_we``
     - met
     - 0.035 mV (at most 5) at ss_passives_low
   * - ss_passives_low
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ss_passives_low
   * - ss_passives_low
     - ``comparator_decision_time``
     - met
     - 6.402 ns (at most 15) at ss_passives_low
   * - ss_passives_low
     - ``comparator_kick_we_far``
     - met
     - 0.525 mV (at most 2) at ss_passives_low
   * - ss_passives_low
     - ``integrator_release_we_kick``
     - met
     - 0.97 mV (at most 2) at ss_passives_low; 3 values from 0.441 to 0.97
   * - ss_passives_low
     - ``integrator_release_gate_off``
     - met
     - 213.413 ns (at most 500) at ss_passives_low; 3 values from 213.39 to 213.41
   * - ss_passives_low (30 samples)
     - ``copy_match_random``
     - met
     - 1.087571 % (at least -1.5, at most 1.5) at ss_passives_low, 3sigma of 30 samples; 2 values from -1.0561 to 1.0876
   * - ss_passives_low (30 samples)
     - ``comparator_threshold``
     - met
     - -2.311071 mV (at least -3.75, at most 3.75) at ss_passives_low, 3sigma of 30 samples; 2 values from -2.3111 to 2.3063
   * - ff_passives_high
     - ``noise_b``
     - met
     - 2.03822 pA rms (at most 5) at ff_passives_high
   * - ff_passives_high
     - ``ctrl_phase_margin``
     - met
     - 67.8184 deg (at least 55) at ff_passives_high
   * - ff_passives_high
     - ``int_phase_margin``
     - met
     - 117.306 deg (at least 45) at ff_passives_high; 2 values from 117.31 to 118.89
   * - ff_passives_high
     - ``vwe_phase_margin``
     - met
     - 80.0884 deg (at least 45) at ff_passives_high
   * - ff_passives_high
     - ``vdump_phase_margin``
     - met
     - 62.4557 deg (at least 45) at ff_passives_high; 3 values from 62.456 to 63.193
   * - ff_passives_high
     - ``bias_startup``
     - met
     - 0.2975 us (at most 20) at ff_passives_high
   * - ff_passives_high
     - ``supply_rejection_we``
     - met
     - 0.00819709 pA/mV (at most 1) at ff_passives_high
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
     - 3.50531 mV (at most 10) at ff_passives_high; 4 values from 2.1843 to 3.5053
   * - ff_passives_high
     - ``integrator_reset_low_rs``
     - met
     - 59.224 deg (at least 45) at ff_passives_high
   * - ff_passives_high
     - ``integrator_reset_residue``
     - met
     - -450.394 fC (at least -500, at most 500) at ff_passives_high; 2 values from -450.39 to 446.31
   * - ff_passives_high
     - ``comparator_kick_we``
     - met
     - 0.313 mV (at most 5) at ff_passives_high
   * - ff_passives_high
     - ``comparator_decision``
     - met
     - 1 flag (at least 1) at ff_passives_high
   * - ff_passives_high
     - ``comparator_decision_time``
     - met
     - 4.721 ns (at most 15) at ff_passives_high
   * - ff_passives_high
     - ``comparator_kick_we_far``
     - met
     - 0.369 mV (at most 2) at ff_passives_high
   * - ff_passives_high
     - ``integrator_release_we_kick``
     - met
     - 1.233 mV (at most 2) at ff_passives_high; 3 values from 0.607 to 1.233
   * - ff_passives_high
     - ``integrator_release_gate_off``
     - met
     - 212.938 ns (at most 500) at ff_passives_high; 3 values from 212.92 to 212.94
   * - ff_passives_high (30 samples)
     - ``copy_match_random``
     - met
     - 0.9786917 % (at least -1.5, at most 1.5) at ff_passives_high, 3sigma of 30 samples; 2 values from -0.90058 to 0.97869
   * - ff_passives_high (30 samples)
     - ``comparator_threshold``
     - met
     - 2.471235 mV (at least -3.75, at most 3.75) at ff_passives_high, 3sigma of 30 samples; 2 values from -2.4203 to 2.4712

Rows not met: 0.

