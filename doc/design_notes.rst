Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix. Figures are from ``signoff sim`` runs of the named bench on the
schematic unless the entry says otherwise.

Control amplifier
-----------------

- **Channel length.** A first deck with 25 um devices stopped with "could not
  find a valid modelname". The g5v0d10v5 models stop at L = 20 um, so long
  devices are built as series stacks of 20 um segments in every block.
- **Offset printed twice.** ``ctrl_offset`` first printed ``offset_mv`` once
  for +500 nA and once for -500 nA. A 3-sigma row needs one value a sample,
  so every sample was refused. The bench now prints the worse of the two with
  its sign, and each one under its own name.

Integrator
----------

- **Offset.** With the mirror at 8/2 and the second stage at 48/2 the offset
  sigma was 2.75 mV (30 samples, tt). Both moved to L = 4, which gave 1.7 mV
  for about 2 degrees of reset-mode phase margin.
- **Opening the loop.** The feedback capacitor and the reset switch are both
  inside the cell, so no branch outside it carries the whole loop. The cell
  is a wrapper around ``integrator_core``, whose amplifier input is a port of
  its own, and ``int_loop`` breaks the loop there.

- **Overload reset kicked the electrode.** The plain transmission gate
  across the feedback capacitor emptied the overload's charge in about 30 ns,
  far faster than the amplifier, and ``we`` jumped 63 to 87 mV. A series
  resistor alone cannot serve both ends: about 300 kohm keeps ``we`` within
  10 mV, but the charge it leaves with 500 nA flowing needs 100 kohm or less.
  The reset now runs in two steps inside the block, timed from ``rst``: first
  through 285 kohm of poly, then, about 25 us later, with 230 kohm of it
  shorted. Each step keeps the discharge near 2 uA (``int_reset``, 2.5 to
  4.3 mV over the corners on the schematic, against 167 to 218 mV for the old
  switch on the same bench).
- **Series resistor and the 1 kohm margin.** 20 to 150 kohm in the reset path
  and the 500 pF double layer made a pole below crossover, and the reset-mode
  margin at a 1 kohm solution resistance fell to 37 to 47 degrees at tt. The
  Miller capacitor went from 2.8 pF to 1.0 pF (about 5 MHz), which gives
  55 degrees at ff_hot and 62 at tt.
- **Switch closing kicked we.** Closing the reset switch moved ``we`` 2 to
  7 mV in 2 ns, from the ``rst`` edge and the charge of the resistor's end
  node. The input-side switch is now a PMOS alone whose gate is pulled down by
  a 250 nA copy of ``ib`` into 100 fF, so it turns on over a few hundred ns.
- **Bench step.** A 0.1 mV ripple at 25 MHz in ``int_reset`` came from the
  20 ns maximum step, not from the circuit. The bench steps at 5 ns.

Bias
----

- **Amplifier polarity.** Both buffer amplifiers first had their inputs on the
  wrong sides and ``vwe`` settled at 0 V. The pair inputs were swapped.
- **Start-up figure below zero.** The output current crossed 95 % during the
  supply ramp, so the time after the ramp came out negative. The bench now
  reports the last time the current is outside 5 % of its final value, which
  also counts the start-up overshoot.
- **vwe loop.** The 475 kohm divider and the input pair's gate capacitance
  made a pole that left 44.7 degrees. A 0.4 pF MIM across the top resistor
  cancels it.

Comparator
----------

- **Hysteresis from the SR latch.** The NAND latch loaded ``out_p`` and
  ``out_n`` unequally, depending on the decision it held, so the latch kept
  its last decision against a 1 mV input of the other sign (``cmp`` check at
  tt). Inverters now buffer both latch outputs into a NOR latch, and a 0.2 mV
  input of either sign decides correctly at all three corners.

Gated reference
---------------

- **PMOS copy starved at ss.** The first PMOS reference was a stacked-diode
  cascode, two gate-source voltages below vdda. At ss, 3.0 V and 0 C it left
  the NMOS copy below it no headroom, and the source copy gave 305 nA instead
  of 600 nA (``copy_match``, ss_cold). The PMOS side is now a wide-swing
  cascode mirror whose cascode gate comes from a separate diode, and the
  copies agree within 0.2 % at all three corners.

Layout
------

- **Old cells drawn over.** ``load NAME`` reads a .mag left by the previous
  run, and the script painted over it, which gave metal3 spacing errors.
  ``layout/core.tcl`` empties ``build/layout`` before drawing.
- **MIM spacing.** Magic wants 1.34 um between a MIM's top plate and any other
  metal3, also metal3 of the same net joined to the bottom plate. The bottom
  plate is reached through its metal4 contact strip.
- **Metal3 notches and area.** Two via2 pads on a 0.4 um track left notches,
  and a short vdda track failed the minimum area. Tracks that carry a via2 are
  0.5 um wide and reach the ring's via stacks.
- **Latch-up spacing.** Rows of 20 um long devices put diffusion more than
  15 um from a tap. Tap strips run between the rows of the matched arrays.
- **Bare vias.** A painted via in Magic is only the cut. The ``via`` helper
  paints both metals round it.

Conversion control
------------------

- **Gates opened as an overload began.** The 64th equal bit opened the gate
  in the same clock that started the integrator reset. That bit is no longer
  emitted, and the testbench checks that no gate is open during a reset.
- **Extra hold after reset.** The mode registers reset to range A, so a
  channel reset with ``range_b`` high counted as a mode change and held the
  integrator for a second 64 periods. The first period end after reset now
  loads the modes without a hold.
- **Operating point with the integrator open.** d_cosim gives 0 on every
  output at the operating point, so the integrator was out of reset and the
  operating point had ``we`` at -0.43 V. The channel benches now bring dvdd up
  1 us after vdda, so the operating point is taken in the level shifters'
  power-up state, which holds the reset.

Overload
--------

- **Electrode glitch at the overload reset (open).** In range B with the
  Randles cell, ``overload`` rises as it should and ``we`` stays within
  0.4 mV of ``vwe`` while converting, but for about 0.5 us after the reset
  switch closes ``we`` rises by 63 to 87 mV (``overload_b`` in the clean-clone
  CI run of commit e90768e, 87 mV at ff_hot; the 0.5 us is from a waveform
  of the ss_cold run). The
  feedback capacitor then holds the overload's 1.7 pC at 0.17 V, the switch
  puts that step on the amplifier output straight onto ``we``, and at that
  speed the electrode is only its 5 kohm solution resistance. The row
  ``overload_b_we_held`` stays pending. Candidate fixes are a resistor in
  series with the reset switch, sized against the charge it leaves on the
  capacitor, or a reset that ramps its gate.

Benches
-------

- **Clock pin load and run time.** The 20 fF wire load on the clock pin,
  behind the bench's 50 ohm source, is a 1 ps pole. Its truncation error
  forced small steps at every clock edge, about 40 % of all time points. We
  removed it, since it moves no figure: ``loop_pos250`` at tt read
  +0.526 %FS with it and +0.526 %FS without, and took 293,000 time points and
  7.0 CPU-minutes instead of 453,000 and 10.
- **Bench times.** Stop times, clock counts and averaging windows were written
  for a 64-period hold. ``benches/timing.inc`` now gives the first
  ``bit_valid`` from the hold length, and every channel bench derives its
  times from it. The edge count was one clock short at first, which the
  zero-input post caught: the clock stopped at count 14 instead of 15.

- **Loop run time.** A 325 us loop run took over 20 minutes. ngspice's
  step was capped at the 2 ns print step, and the kit buffer on the clock
  input added about 20 time points to every clock edge. With a 10 ns print
  step and the clock taken straight into the bridge, a run takes about
  10 minutes of one core at tt. A whole ``.ci/run`` on a clean clone then
  took 24 minutes on 8 cores, 127 CPU-minutes in all.
- **One analysis a deck.** ``zero_b`` first read its feedback capacitor with
  an AC run before the transient. d_cosim's Icarus process cannot run twice,
  so the transient had no logic. The capacitor is now read in the same
  transient from its current under a voltage ramp.
- **Saturated integrator in the PSR run.** A 100 Mohm DC path across the
  feedback capacitor carried the cell's 50 nA and put the integrator at its
  rail, and the run read 10 pA/mV. The DC path is 1 Mohm in ``psr_we``.
