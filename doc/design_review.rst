Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic
alone. A second review added the cases C1 to C5. Each case below failed the
plan as first written. The last column names the bench or configuration row
that covers it, or says that it is not built yet; those items stand in
``signoff/pending``.

The first cut was then reviewed from its clean-clone CI run, its loop records
and runs of its decks with other sources (cases R15 to R21), and by reading
its netlists, benches and logic (R22 to R26). Those cases follow the first
table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The idle copy was dumped into the integrator's reference. Its mean
       current (minus the input in range A) moved ``vwe`` by about 10 mV at
       400 nA, and the double layer released about 5 pC into the count.
     - serious
     - ``vdump`` is a separate follower and ``vwe`` drives gates alone.
     - the model bench's +-400 nA transistor loops (every corner), whose
       bitstream rows read the double layer's release; ``vdump_loop``
   * - R2
     - The electrode potential was vdda/2 minus 1.0 V, so 1 mV of 50 Hz
       supply ripple put 79 pA on the input.
     - serious
     - ``vwe`` is twice ``vredox`` from two equal poly resistors.
     - project row ``supply_rejection_we`` (bench ``psr_we``)
   * - R3
     - Range B cannot hold the bench cell, whose 20 Mohm carries about 50 nA
       at 1.0 V, above the 18.75 nA full scale.
     - serious
     - ``overload`` after 64 equal bits, with the integrator held in reset.
     - project rows ``overload_b_raised`` and ``overload_b_we_held``
   * - R4
     - A single-stage integrator holds ``we`` I/gm low in reset, and the
       double layer releases 12 to 18 nA into the first count at 400 nA.
     - serious
     - Two-stage integrator, with its phase margin shown in both modes.
     - ``int_loop`` (both modes, prints ``we_shift_mv``); the loop benches
   * - R5
     - One period of reset cannot settle the electrode, and the first bit
       after reset carried charge that the reset discarded.
     - serious
     - ``int_rst`` holds 64 periods after reset, mode change and overload,
       with both copies dumped and ``bit_valid`` low.
     - ``logic_bench``; the A to B to A channel row is not built yet
   * - R6
     - ``zero_b`` read at the 32nd period leaves charge on the double layer
       worth 264 pA.
     - serious
     - Gates closed after period 32, a settling wait, charge counted from both
       capacitors, reltol 1e-5.
     - ``zero_b``; ``tests/test_measure.py`` (known errors of both signs)
   * - R7
     - The +250 nA typical row had no budget of its own.
     - serious
     - Its own budget of 8.1 nA against 9 nA.
     - ``bitstream_pos250``
   * - R8
     - The noise budget counted only the integrator's input pair.
     - serious
     - Budget by device group, ``.noise`` with the reset switch open and a
       noiseless DC path, gated copies added at their duty.
     - ``noise_b``; the poly resistors' flicker is not added yet
   * - R9
     - The loop benches compared the bitstream with the current at the ``we``
       pin, which holds the double layer's displacement current.
     - serious
     - Compare with the faradaic current over the window.
     - ``tests/test_measure.py`` (a record with a known answer)
   * - R10
     - The level shifters' worst crossing (ss, 0 C, vdda 3.6 V, dvdd
       1.62 V) is no corner.
     - minor
     - Complement from a kit inverter on the logic side, pull-downs sized
       for that crossing.
     - the crossing runs outside CI are not made yet
   * - R11
     - With vdda up before dvdd the level shifters were undefined.
     - minor
     - The level shifters power up in the state that dumps and resets.
     - the dvdd-late start-up row is not built yet
   * - R12
     - ``rst_n`` was released asynchronously.
     - minor
     - Asynchronous assert, synchronous release.
     - ``logic_bench``; recovery and removal of the synchronised reset in
       ``logic_flow`` (28.9 and 0.42 ns of slack, ``signoff sim`` at commit
       a3f49c0)
   * - R13
     - The CPU table did not add up.
     - minor
     - Table corrected. The loop runs proved longer than planned (see the
       design notes), and CI went over its time until the clean-clone run
       of commit 1fbaf0e (26.0 minutes, 159 CPU-minutes).
     - CI time of each landing; CPU-minutes per bench in the design notes
   * - R14
     - The control-amplifier offset figure used the wrong mismatch
       parameter.
     - not confirmed
     - Input pair and mirror keep at least 100 um^2 in strong inversion.
     - ``ctrl_offset`` (30 samples)
   * - C1
     - A single-stage control amplifier needs I/gm of input error to carry
       the cell current, 22 to 38 mV at 500 nA.
     - serious
     - Two-stage control amplifier. The offset bench forces +500 nA and
       -500 nA through the cell and prints the worse.
     - ``ctrl_offset``, ``ctrl_loop``
   * - C2
     - The 64-period hold ends before an electrode that starts discharged has
       settled, and the following counts are marked valid.
     - serious
     - Not built yet. The hold after power-up must cover the control
       amplifier's slewing of the 500 pF and its settling tail at the slowest
       corner.
     - pending ``startup_discharged_cell``
   * - C3
     - Random mismatch of the source and sink copies had no budget and no run.
     - serious
     - Mirror stacks of 320 um^2 each, sized for it.
     - project row ``copy_match_random`` (30 samples)
   * - C4
     - The loop benches took the bench source as the input, so the -400 nA
       bench converted -350 nA.
     - serious
     - Bench sources of +200, +350 and -450 nA, so that the faradaic current
       is +250, +400 and -400 nA; the benches measure and print it.
     - ``loop_pos250`` and the model bench's +-400 nA transistor loops
   * - C5
     - ``zero_b`` counted leakage over the settling wait as well as over the
       32 periods.
     - serious
     - The drift over a further interval with the gates closed gives the
       leakage rate, and the wait's share is taken out.
     - ``zero_b``; ``tests/test_measure.py``

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - ``we`` leaves its period mean by -14 to +27 mV within 40 ns of every
       period edge and rings for 300 ns, also during the hold. The
       StrongARM latch kicks ``int_out`` and ``vwe``.
     - serious
     - A preamplifier with large input devices in front of the latch.
     - rows ``we_kick_pos400``, ``we_kick_neg400`` (every corner),
       ``comparator_kick_we``
   * - R16
     - Range B counts start 3 to 5 counts high after every reset, because
       the comparator's threshold sits about 12 mV from the integrator's
       reset level, six range B windows.
     - serious
     - The comparator compares ``int_out`` with ``we``, the integrator's own
       input, so its threshold is the charge on the feedback capacitor.
     - rows ``start_b_first_ones`` (every corner), ``comparator_threshold``
       (30 samples)
   * - R17
     - The overload reset drives ``we`` 63 to 87 mV for 0.5 us.
     - serious
     - A two-step reset through 285 kohm and then 55 kohm, each step near
       2 uA.
     - rows ``overload_b_we_held``, ``integrator_reset_we_held``
   * - R18
     - A discharged double layer is not settled at the first ``bit_valid``.
     - serious
     - Class-AB control amplifier.
     - row ``startup_discharged_cell``
   * - R19
     - ``noise_b`` leaves out the control amplifier's noise and the poly
       resistors' flicker.
     - minor
     - A row with the double layer returned to ``ce`` through the 5 kohm and
       the control amplifier acting. The bench also prints the flicker
       coefficient of the poly resistors that would reach the limit.
     - row ``noise_b_cell``; figure ``noise_b_cell.flicker_kf_limit`` (design
       notes)
   * - R20
     - A loop run costs 10 CPU-minutes, most of its time points at the clock
       edges.
     - serious
     - The clock pin's lumped 20 fF behind 50 ohm is removed (a 1 ps pole),
       and the channel benches use KLU: 10 to 7 CPU-minutes on the
       schematic. On the extracted core a run took about 11; with 5 ns
       clock edges instead of 1 ns it takes 7.9 (``loop_pos250`` at tt,
       same count and kick), still over the 5 asked. The one 400 us run
       now starts first in CI instead of trailing it. The clean-clone CI
       of commit 6b65c35 took 23.6 minutes and 178 CPU-minutes; with the
       model bench's six transistor loops, that of commit 01de0e6 took
       36.0 minutes and 260, and that of 47ae906 39.0 and 282, over the 30
       and 200. With the +-400 nA loops run once, the shorted dummies left
       out, no strobes during the hold and six simulations at once, that of
       commit 3b0ffc3, all three analog blocks drawn, took 31.4 minutes and
       168 CPU-minutes, and with seven that of 1fbaf0e 26.0 and 159, a loop
       run 7.7 to 8.1, still over the 5 asked (see R29).
     - CPU-minutes per bench in the design notes; ``signoff/pending``
   * - R21
     - The ``iref`` pin sits at 2.4 to 2.6 V.
     - minor
     - Not moved. A wide-swing cascode PMOS source on vdda feeds it within
       0.03 %; a plain PMOS pair loses 0.4 to 0.8 %.
     - rows ``copy_cascode_feed`` (met) and ``copy_mirror_feed`` (missed,
       ``signoff/pending``); README pin table
   * - R22
     - The planted circuit fault patches the schematic alone, which is no
       longer simulated once the core is extracted.
     - serious
     - The fault patches ``layout/gated_ref.tcl`` as well, and its build
       redraws the layout. Both views lose the same segment, so LVS still
       matches and the extracted core carries the fault.
     - fault ``sink_stack_segment`` on the extracted core's
       ``core_copy_match``; the layout fault ``cascode_width_layout`` on the
       core's LVS; the model fault ``reference_stack_segment``, which drops
       a segment of the reference diode in both views and scales both copies
       to 441 nA, on ``model_error_pos400``, the model's own error from its
       block runs (+24 %FS against +-2.5 %FS, ``signoff sim`` of the patched
       copy at tt)
   * - R23
     - Overload after 64 equal bits lets the integrator saturate in range B
       and the electrode go for about 33 us.
     - serious
     - Range B flags overload after 12 equal bits (range A after 32), and the
       reset is sized for the 3.4 to 5.8 pC that then sits on the feedback
       capacitor.
     - ``logic_bench``; row ``overload_b_source_we_held`` at +300, -300 and
       +500 nA (ss_cold, ff_hot)
   * - R24
     - A comparator referred to ``vwe`` carries the integrator's offset as
       well as its own.
     - serious
     - Fixed with R16: the integrator's offset drops out.
     - row ``comparator_threshold``, whose bench holds both blocks' mismatch
   * - R25
     - Bench stop times and clock counts are fixed around a 64-period hold.
     - serious
     - Every channel bench takes its times from ``benches/timing.inc``, and
       ``power.converting`` is judged.
     - row ``power_converting``
   * - R26
     - ``zero_b`` reads its two charges in different comparator states.
     - serious
     - Both readings at count 15 with the clock and ``strobe`` low; the post
       checks the count at which the clock stopped. With 2 fF added from
       ``we`` to ``strobe_hv`` in a copy of the extracted core's netlist,
       ``zero_b`` at tt and 70 C moved from -137.8 to -137.4 pA (a hand rerun
       of the ``signoff sim`` run folder, commit 9726a16).
     - ``zero_b``; ``tests/test_measure.py`` (a charge held only while
       strobed must cancel)

Review of the plan beyond the specification
-------------------------------------------

The plan to draw the rest of the channel, add two ranges and take overload
from the integrator was reviewed from the clean-clone CI run of commit
0b78bf8 and by reading the netlists, RTL, benches and configurations (cases
R27 to R35). The drawn control amplifier and bias came first, with the cost of
verification; ranges C and D, the overload window and the new reference input
are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R27
     - The overload counter clips full scale. A first-order loop at a duty p
       of ones makes runs of about p/(1 - p) equal bits, so 12 in range B
       trip near 15.5 nA and 32 in range A near 563 nA, while the datasheet
       gave range B's DC input as +-18.75 nA.
     - serious
     - The datasheet and README give the input range that the counter
       leaves, from the model's records. The counter is replaced by a window
       on the integrator output (not built yet).
     - *Model records*, section on the counter's input range
       (``make model-records``); ``tests/test_model.py`` (run lengths);
       pending ``overload_window``
   * - R28
     - Dropping ``loop_pos400`` and ``loop_neg400`` while the locked rows
       read them leaves both rows with no bench.
     - serious
     - The locked rows now read the model bench's transistor loops, which run
       the loop deck with the same sources at every corner, and the project's
       copy of the lock changed with the benches. The kick rows read the same
       loops.
     - ``signoff lock``; rows ``bitstream_pos400``, ``bitstream_neg400``,
       ``we_kick_pos400``, ``we_kick_neg400`` at every corner
   * - R29
     - A clock held in the event domain halves a run's time points, but it
       is no real clock edge and Icarus reported time reversal.
     - serious
     - The clock stays analog. The cost came down instead: the drawn blocks
       are simulated without their shorted dummies (-17 % a run), the
       comparator is not strobed during the hold, whose strobes took a
       quarter of its time points, and signoff runs seven simulations at
       once, since a run took 1.69 times its CPU time alone with eight.
       The bench clock now has smooth 2.7 ns edges through 50 ohm and no
       corners, with a time point just after each edge on which the
       logic's outputs change: ``loop_pos250`` at tt took 88,537 points
       against 237,539, with the same figures (clean-clone CI runs of
       commits 56b3035 and 0276a48).
     - CPU-minutes by bench in the design notes; the clean-clone CI run of
       commits 1fbaf0e (26.0 minutes, 159 CPU-minutes) and 2db46ce (28.7,
       172); pending ``loop_run_time`` (7.7 to 8.8 CPU-minutes a loop run)
   * - R30
     - The ``iref`` pin is the gate of every NMOS cascode, so it cannot come
       down to 1 V without putting the stacks in triode.
     - serious
     - A plain NMOS diode as the pin and a wide-swing cascoded PMOS mirror
       inside ``gated_ref`` (not built yet).
     - pending ``copy_mirror_feed``
   * - R31
     - With an overload window, range B with the cell alone needs 128 to
       134 us to trip, but the overload benches stop 60 periods after the
       first ``bit_valid``.
     - serious
     - Stop times from the feedback capacitor, the window and the net
       current, with the window (not built yet).
     - pending ``overload_window``
   * - R32
     - ``vwe_loop`` and ``vdump_loop`` open their loops inside ``bias``, and
       a flat extraction joins those nets.
     - serious
     - The drawn ``bias`` brings ``we_drive`` and ``dump_sense`` out as
       pins, joined in ``circuits/channel.sp``.
     - ``vwe_loop`` and ``vdump_loop`` on the extracted bias in
       ``signoff/channel.toml``; row ``vdump_phase_margin`` of
       ``signoff/bias.toml``
   * - R33
     - The plan matched the control amplifier's floating pair and left out
       the stage's bias pair, on which its offset rests.
     - minor
     - The input pair, the mirror load and ``Xfloatsrc`` with ``Xbalance``
       are each an ABBA row of half-width units between dummies.
     - ``ctrl_offset`` (30 samples) on the extracted control amplifier
   * - R34
     - Two window comparators add inputs on ``int_out`` and latch clocks on
       ``strobe_hv`` while the kick rows stand near their limit.
     - minor
     - The kick, decision-time and reset rows run again with the window in
       place (not built yet).
     - pending ``overload_window``
   * - R35
     - ``overload`` stays high until ``rst_n``, so after a range change the
       flag can be stale.
     - minor
     - The flag clears at reset and at a range change (not built yet).
     - pending ``overload_window``
   * - R36
     - The documents left out the conditions of the phase margin, the cell's
       currents and the zero-input error, and sized its mismatch from the
       copy-match row.
     - minor
     - Labels give the conditions; the datasheet says no row gives the
       zero-input error with mismatch.
     - documents alone
