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

- **Slow start with a charged double layer.** The class-A output sourced
  only 3 uA, so with the double layer charged to 2 V ``ce`` crept up at about
  6 mV/us and was still 0.43 V short at the first ``bit_valid``. The output
  is now class AB with a floating control pair (Monticelli style) between the
  two output gates, idling near 1.4 uA, and sources 260 to 460 uA.
  ``startup_cell`` reads the double layer within 0.05 mV of its settled value
  at every corner on the schematic.
- **Offset of the first class-AB cut.** The floating pair's 0.5 uA, returned
  through an NMOS sink on the first stage's output, raised the offset to
  12.6 mV at 3 sigma, because that stage's gm is only 8 uS. The floating
  current is now 0.25 uA and a matched PMOS source puts the same current into
  the mirror diode, which gives 7.5 mV at 3 sigma.
- **Supply rejection of the balance source.** Without a cascode the balance
  source let vdda ripple reach ``ce`` (``psr_we`` 0.073 pA/mV). With it the
  row reads 0.0087 pA/mV.
- **Start-up figure.** The first start-up bench took ``we`` and ``ce`` at the
  first ``bit_valid``, just as conversion starts and kicks both by tens of
  mV, so it read 1.2 mV for a settled double layer and 16 mV for one 440 mV
  off. The bench now takes the settled value from a copy of the bias, the
  control amplifier and the integrator in reset, driving the cell's two
  resistors with no double layer, in the same transient.
- **ce below ground with a charged double layer.** ``startup_cell`` with the
  double layer charged to 2 V showed ``ce`` at -0.7 V, which was listed as a
  power-up excursion. Read again (``signoff sim ... startup_cell --corner tt``,
  schematic, this issue's bench timing), ``ce`` is at -0.68 V within 0.1 us
  of time zero, before any supply has risen: the initial 2 V across the double
  layer forward-biases the junctions of the unpowered pins, which no circuit
  can prevent. Once vdda rises the control amplifier takes ``ce`` to 1.0 V by
  8 us. ``we`` then sits up to 0.89 V above ``vwe`` (2.885 V at 6.8 us) and
  the cell potential near 1.8 V, because the double layer still holds 1.86 V
  and the integrator in reset drains it through its reset resistors at about
  10 uA; it is back at 1.0 V by 50 us, and the row
  ``startup_discharged_cell`` holds it within 1 mV at the first ``bit_valid``.
  The double-layer voltage falls steadily from its initial 2 V (1.92 V at
  5 us, 1.57 V at 20 us) and never beyond it: an electrode left charged while
  the chip is unpowered is drained, not driven, at power-up, so there is
  nothing to mend. It is no longer in the pending list.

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
- **Release kick.** The reset switch opened in about 25 ns, and its channel
  charge reached ``we`` through the 5 kohm: 5.99 mV in ``loop_pos400`` at
  ff_hot, the worst period of that run. A long PMOS (0.42/7) now pulls its
  gate up over 170 to 270 ns, and the bypass switch's gate follows the same
  ramp (``int_release``: 2.6 to 4.4 mV before, 0.35 to 1.41 mV after). The
  bypass NMOS went, since its fast edge kicked ``we`` through the feedback
  capacitor by 3 to 4 mV and it barely conducts near 2 V.
- **Side effects of the slow release.** A 50 fF capacitor from ``late_b`` to
  vss pushed charge into the switch gate when the second step began and
  opened the switch part way (up to 1.13 V at ff_hot). It now sits between
  ``late_b`` and the switch gate. The ``rst`` edge and the delay precharge
  moved ``ib`` by 2 to 4 mV through the gate drive's devices, which were
  shortened and shrunk.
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

- **Kickback onto the electrode.** The StrongARM latch sat straight on
  ``int_out`` and ``vwe`` and moved ``we`` by 56 to 71 mV at every strobe
  (``comp_kick``). A cascoded NMOS preamplifier with 1 Mohm poly loads now
  sits in front of the latch. Without the cascodes the latch's kick still
  reached the inputs through the pair's gate-drain capacitance (4.7 to
  7.0 mV). With the cascodes, and 50 fF on each preamplifier output that keeps
  the latch's common-mode kick from pushing them into triode, ``we`` moves
  0.21 to 0.33 mV.
- **Threshold against the reset level.** The comparator now compares
  ``int_out`` with ``we``, the integrator's own input, so the integrator's
  offset drops out and the threshold is the charge on the feedback capacitor.
  A 4/1 latch pair behind a gain of 15 still gave 1.0 mV sigma; larger loads
  and an 8/1 latch pair bring it to 0.70 mV (``comp_threshold``, 30 samples,
  -2.25 to +2.25 mV at 3 sigma over the corners).
- **Simulator resolution.** Trapezoidal integration gave decisions of random
  sign, and gear with the default ``trtol`` at a 2 ns step still decided
  inputs of a few mV wrongly. The comparator benches use ``trtol=1``, checked
  against a 0.1 ns step. The channel benches keep the default, so in them a
  decision on less than about 1 mV can come out wrong. That acts like a
  threshold error under one range B window, which the loop tolerates.
- **Kick with the inputs far apart.** In range B overload the integrator
  output climbs hundreds of mV above ``we``, and every strobe edge kicked
  ``we`` by up to 8.4 mV (``overload_b_source``, +500 nA, ff_hot). With the
  whole tail current in one 0.94 Mohm load, that side's node fell below its
  cascode's source plus saturation voltage, the cascode went into triode, and
  the latch's kick reached the conducting input device's drain and through
  its gate-drain capacitance ``we``, directly or by way of ``int_out`` and the
  feedback capacitor. NMOS clamps from vdda now stop each node about 0.25 V
  above its cascode's source (``comp_kick_far``: 2.5 to 6.7 mV before, 0.26
  to 0.46 mV after, schematic). A short wide clamp (5/0.5) leaked at a 1 V
  drop and moved the balanced nodes 45 mV; 4/1 moves them 0.3 mV.
- **Threshold at the fast crossings.** After the clamps went in, ``make
  crossings`` read the threshold at -3.93 mV at ff_hot_low_supply and
  -5.64 mV at ff_passives_high, against +-3.75 mV. Those figures are 3 sigma
  of five samples, and sample 3 alone sets them. Its input pair, latch pair
  and precharge devices all push the threshold the same way (-2.40 and
  -3.47 mV), and with 30 samples the same circuit meets both crossings. The
  clamps also moved the random draws of the latch devices that follow them
  in the netlist, so the five samples taken before the clamps were other
  circuits.

  The clamps did cost gain at ff_passives_high. There the 1000 um loads drop
  1.17 V at balance, each clamp carried 35 nA, and the preamplifier's gain
  fell from 19 to 10. A fit of the 30 thresholds to the devices' threshold
  shifts gives 0.12 mV per mV of latch pair mismatch there, against 0.065 at
  ff_hot_low_supply, where the clamps carry 1 nA. With the clamps' gates tied
  to their sources, which keeps the same draws, ff_passives_high reads
  +-2.30 mV. The loads are now 900 um (0.9 Mohm). That leaves each clamp
  6 nA at ff_passives_high and puts the gain at 13 to 20 at every corner and
  crossing. The lower gain at ff_hot costs 0.15 mV of threshold there, and
  tt and ss_cold move by less than 0.07 mV.
  ``comp_kick`` fell from 0.21, 0.16 and 0.30 mV to 0.15, 0.11 and 0.23 mV
  (tt, ss_cold, ff_hot), and ``comp_kick_far`` and the decision time did not
  change. These figures are from ``signoff sim`` on the schematic at commit
  77bce11, 30 samples for the threshold, and ``make crossings`` now takes
  its mismatch rows with 30 samples as well.

  .. list-table:: Threshold, mean +-3 sigma of 30 samples, schematic
     :header-rows: 1

     * - Corner
       - 1000 um loads
       - 900 um loads
     * - tt
       - -2.29 to +2.28 mV
       - -2.35 to +2.31 mV
     * - ss_cold
       - -2.19 to +2.18 mV
       - -2.20 to +2.20 mV
     * - ff_hot
       - -2.45 to +2.47 mV
       - -2.62 to +2.60 mV
     * - ff_hot_low_supply
       - -2.49 to +2.52 mV
       - -2.65 to +2.63 mV
     * - ff_passives_high
       - -3.28 to +3.29 mV
       - -2.42 to +2.47 mV

  Five samples are too few for this row. The first five of the 30 runs
  above still read -3.97 mV at ff_passives_high, -4.18 mV at
  ff_hot_low_supply and -3.79 mV at tt, so ``make crossings`` will record
  misses until it takes 30 samples for the comparator.
- **Deck slips.** A ``>`` in an ngspice ``let`` redirects the output to a
  file, which gave a false threshold of -2.36 mV; the decks use ``gt`` and
  ``lt``. A loop variable named ``strobe`` hid the node ``v(strobe)``.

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

- **Feedback steps on the electrode.** With the comparator's kick gone,
  ``loop_neg400`` still read a 7.4 mV excursion of ``we`` at tt. A polarity
  change in range A steps the current into ``we`` by 1.2 uA, the 5 kohm takes
  it until the integrator answers some 30 ns later, and the switches' fast
  gate edges add a 5 mV spike in the first nanosecond. The steered current
  now reaches ``we`` through 50 kohm with 1 pF to vss at the switch side, a
  50 ns filter that also keeps the gate charge off the electrode. The same
  bench then read 3.6 mV, with the count unchanged (-0.544 %FS against
  -0.543 %FS). A block run with an ideal 1.2 uA step gave 3.4 mV without the
  filter, 2.0 mV with 50 ns and 1.4 mV with 100 ns; we kept 50 ns so that the
  window's charge is in ``we`` well before the readings at count 15.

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
- **Switch driver wells.** The first drawing of the switch drivers put
  their PMOS wells too close to the switches' well (nwell.8 in Magic's DRC).
  The driver row now sits 0.6 um lower.

Reference input
---------------

- **Plain mirror feed.** The ``iref`` pin sits at 2.37 to 2.58 V over the
  corners (``copy_match_mirror``), so a PMOS pair on vdda that feeds it works
  at 0.42 V of drain voltage against its diode's 1.48 V at ss_cold.
  Channel-length modulation then moves the copies by -0.82 % there and
  -0.37 % at tt, against the 0.1 % asked. No plain pair meets it (80/240 a
  side still gives -0.44 %). A wide-swing cascode source fits the same
  headroom and gives -0.026 %, so the README asks for one. The row for the
  plain pair stays as a listed miss.

Noise
-----

- **Poly flicker.** The kit models no 1/f noise for its poly resistors. With
  S_v = K_f V^2 / (W L f) on each body, the vwe divider carries all of it, and
  ``noise_b`` would reach 5 pA rms at K_f = 1.5e-19 m^2. With a 0.18 um film
  and about 4e19 cm^-3 holes that is a Hooge parameter near 1. Published
  values for lightly and moderately doped poly are near 1.45e-3 ("An
  analytical model for 1/f noise in polycrystalline silicon thin films",
  abstract), about ten times higher for p-type ("Low frequency noise in
  heavily doped polysilicon thin film resistors", abstract). At 1.45e-3 the
  divider adds about 0.17 pA rms, which takes ``noise_b`` from 1.96 to about
  1.97 pA. The figure rests on the assumed film thickness and doping.
- **Divider flicker once drawn.** The drawn divider is 30 bars of 0.35 um
  poly a side, 352 um^2 against 750 um^2 before, so the flicker that would
  take ``noise_b`` to 5 pA falls to K_f = 6.9e-20 m^2 (``noise_b_cell`` at tt
  on the extracted bias, figure ``flicker_kf_limit``), and at the published
  value above the divider's share scales to about 0.25 pA rms. The
  extraction names the bars by number, so the bench finds them by the nets
  they join (``benches/poly_bodies.py``) and takes the list through a file
  that ngspice sources as a script.
- **Charge-transfer resistor in .noise.** The 20 Mohm draws 50 nA at 1 V,
  which drove the integrator past its rail through the 100 Mohm DC path in
  ``noise_b_cell``. The bench's noiseless input source now supplies it.

Core layout
-----------

- **Latch deciding one way.** On the extracted comparator every decision came
  out the same. The clock lane ran beside ``amp_p`` across the whole cell
  (5.35 fF against 0.19 fF to ``amp_n``), so each strobe kicked one latch
  input by about 0.25 V. The clock now runs apart, and vdda lanes shield both
  amplifier nodes.
- **Clock onto the input pair and onto ib.** With the integrator in reset,
  ``we`` and ``int_out`` float together behind the 5 kohm, so a fraction of a
  femtofarad from the clock is millivolts. A clock lane over the input pair
  (0.7 fF to each input) and one beside ``ib`` (1.3 fF, which biases the
  integrator too) each moved ``we`` by 8 mV. The clock now enters over the
  cascodes' gate contacts, clear of both.
- **Reset track under we.** A first metal5 route of ``we`` lay over the
  integrator's reset track (1.4 fF). It now crosses over the feedback
  capacitor's own ``we`` plate.
- **Unequal latch outputs.** ``out_n`` ran beside the vss spine and ``out_p``
  beside ``decision_b``. Both now run beside a supply spine at the same
  spacing (12.62 and 12.16 fF).
- **DRC and LVS on the comparator.** Generated li rings of unequal height
  cannot partly overlap, neighbouring 5 V NMOS need 0.7 um between tip
  implants, and metal2 risers under 1 um left notches. The latch PMOS rings
  had no metal path to vdda until a via stack joined them.
- **Feedback capacitor reads high.** Magic adds its metal4-over-metal3
  overlap capacitance across every MIM on top of the device, about 4.5 % on
  the 10 pF. It is the kit's extraction, so we keep it.

Control amplifier layout
------------------------

``layout/ctrl_amp.tcl`` draws the control amplifier in 125 by 68.6 um with
34 transistors, six of them dummies, and the 22 by 22 um Miller MIM. From vss
up it holds the NMOS mirror, the input pair in one well on ``tail``, the
class-AB bias and floating devices left of the capacitor with the sink on its
right, the matched sources, and the PMOS bias row with the output source under
vdda. Each matched pair is an ABBA row of half-width units with a dummy at each
end, inside its own guard ring. ``stage1`` rises from the mirror and pair
drains through the gap between the two ``Xinp`` units straight into the top
plate, and ``out`` reaches the bottom plate on metal4 from the right.
``signoff run signoff/ctrl_amp.toml`` passes DRC, LVS and the phase-margin row
on the extracted block:

========  ================  =================
Corner    Schematic (deg)   Extracted (deg)
========  ================  =================
tt        71.65             70.12
ss_cold   71.84             70.30
ff_hot    71.15             69.57
========  ================  =================

- **Narrow source units.** The first cut split ``Xfloatsrc`` and ``Xbalance``
  into two 1.5 um units each. The kit gives narrow PMOS more current per um,
  so the pair carried 0.289 uA instead of 0.248 uA and the sink's idle
  current fell from 1.41 to 1.23 uA. Units of 1.2 um give 0.248 uA and
  1.41 uA again. The schematic now lists every matched device as the units
  drawn, so that the channel's schematic runs see the same devices. The 3 um
  mirror units cost about 1 dB of DC gain (97.0 to 96.0 dB at tt), and the
  3-sigma offset on 30 samples moved from 7.5 to 8.0 mV.
- **Input pair dummies.** The pair's body is its well on ``tail``, so its
  dummies have all four terminals on ``tail`` and not on a supply rail. A
  rail would need a well of their own 2 um away, and the end units would no
  longer see a device at the array's pitch.
- **Dummy tie on the 1.2 um row.** Magic reported met1.2 at both ends of
  the source row, where the metal1 that shorts a dummy began 0.1 um above the
  wire to the ring. The short now starts at the row centre and overlaps it.
- **Via beside the rail vias.** The sink's vss riser landed 0.29 um from one
  of the via pairs that join the mirror's ring to the vss rail. The via pairs
  now start 3 um in from the ring's corner.
- **Wiring capacitance.** Extraction takes the crossing at tt from 220 to
  201 kHz and the margin from 71.7 to 70.1 deg. With the wire capacitors
  deleted from a copy of the extracted netlist it crosses at 217 kHz, and
  with only the 45 fF of Magic's metal4-over-metal3 fringe across the MIM
  deleted, at 207 kHz. That fringe adds to the Miller capacitance, as on the
  core's feedback capacitor. ``stage1`` carries 11 fF to vss and less than
  0.2 fF to vdda.

A whole ``signoff run signoff/ctrl_amp.toml -j 2``, with the planted fault,
took 16 s of wall time and 0.34 CPU-minutes.

Bias layout
-----------

- **Resistors sized on the wrong models.** The fixed-width bars were first
  sized with an .op on the kit's ngspice library, which gave the generic
  resistors' values at 884.7 um (divider) and 61 um (``xcore_r``). signoff
  simulates the kit's combined models, where a 0p35 bar reads about 12 %
  lower, and ``bias_startup`` gave 1.18 uA instead of 0.99 uA. The lengths
  now come from an .op on the combined models at each resistor's own voltage
  (1 V across a divider half, none across the zero resistors), and
  ``xcore_r`` from ``bias_startup`` itself (69.5 um, 0.994 uA at tt).
- **Decoupling units.** The MIM generator draws at most 30 um a side, so the
  four 50 um units could not be drawn. The 20 pF is twelve 28.8 um units in
  two rows over the PMOS row.
- **Resistor bodies in noise_b_cell.** In the combined models each
  fixed-width bar wraps the generic device at its width as ``x0``, so a
  body became ``xbias.xwe_rtop.x0.rbody`` on the schematic, and the
  extraction names each bar by number. ``noise_b_cell`` stopped with "no
  such device" until it took its list of bodies from the netlist (see
  Noise). ``noise_b`` reads 1.98 pA rms (1.96 pA before).

The whole ``signoff run signoff/bias.toml`` (DRC, LVS, extraction, the phase
margin at three corners and the planted fault) took 0.86 CPU-minutes
and 32 s of wall time with ``-j 2``.

Conversion control
------------------

- **Strobes during the hold.** The comparator was strobed in every period,
  also during the 64-period hold, whose decisions are never taken. Each
  strobe kicks the latch beside the electrode, and in a channel run the two
  periods around a strobe took 183 of the 723 time points of a hold
  microsecond. The strobe is now held low while the integrator is in reset,
  and the first one falls at count 31 of the period after release, as the
  first ``bit_valid`` needs. The logic bench fails on a strobe during a
  reset and counts a hold in clocks. The routed netlist's setup slack went
  from 10.08 to 9.81 ns and its hold slack from 0.16 to 0.11 ns
  (``make logic-flow``), with no violation and no gate-level failure.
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

Errors-and-noise model
----------------------

The model (``model/loop.py``) is a linear state per segment of a loop
period: the steering filter, the feedback capacitor, the double layer behind
the 5 kohm, and the integrator amplifier with two poles. Each segment is
advanced by a precomputed matrix exponential, and the comparator decides
on int_out - we against the reset level plus its threshold. Its bench runs
six short block decks on the extracted core (``model/decks``), then the
transistor channel at +-400 nA. Figures below are from ``signoff sim`` of
``model`` at tt.

- **Amplifier fit.** The first cut fitted the integrator amplifier's gain,
  taken as -v(out)/v(we), with two poles from 1 Hz to 2 MHz and missed it by
  0.35 nepers. Above about 3 MHz out follows we through the feedback
  capacitor, so the ratio flattens at -1 and no pole model reaches it. The
  fit stops at 500 kHz, four times the loop's crossover, and then holds
  within 0.03 nepers (103.5 dB, 37.7 Hz, 1.0 MHz at tt).
- **Noise fit.** The amplifiers' input-referred noise rises as f above
  about 20 Hz (their voltage noise across the 500 pF), and between 1 Hz and
  1 kHz a 1/f, white and f-squared fit missed by 0.57 nepers near the corner.
  The fit now stops at 500 Hz, the decimator's band at 1 kS/s, within 0.5
  nepers.
- **A short noise record.** A test drew 64 periods of noise and found none:
  the sequences hold only their band, below 5 kHz, and 64 us has no bin
  there. The test draws 4 ms.
- **Agreement.** At tt the model and the transistors both count 214 ones at
  +400 nA and 42 at -400 nA over the same 256 cycles, with the bit sequences
  differing only in swapped neighbours (46 and 52 bits). The slow real pole
  is 3.7 us. The block runs take 0.8 CPU-minutes and the two loop runs 16.7.
- **Agreement in CI.** In the clean-clone CI run of commit 01de0e6 the model
  counts 214 and 42 ones at every corner; the transistors count the same at
  tt and ss_cold, and 213 and 43 at ff_hot, so the count differs by +1 and
  -1 there, within the 2 allowed. The model's INL over +-500 nA is 0.0059,
  0.0019 and 0.0056 %FS at tt, ss_cold and ff_hot. With eight other runs on
  the machine a corner's block runs took 1.1 CPU-minutes and its two loop
  runs, side by side, 19.5.
- **Records from the parameters file.** The records read the parameters as
  the bench wrote them, to eight digits. At ff_hot that rounding moves the
  INL from 0.00558 %FS (the bench in the CI run of commit 01de0e6) to
  0.00564 %FS, 0.4 pA of deviation; tt and ss_cold read the same to six
  digits.
- **Range B gain.** The model reads range B 0.65 % high, a window's charge
  0.65 % short of 600 nA times one clock. ``gain_b`` reads -1.53 % at tt, of
  which about 0.8 % is its reading of the filter charge (see the bench
  notes), which leaves about 0.7 % on the transistors.

Logic flow
----------

Figures from ``signoff sim`` runs of ``logic_flow`` and ``power`` at tt on
commit a3f49c0.

- **Testbench names inside the RTL.** The self-checking bench read
  ``dut.range_mode``, ``dut.count`` and the run-length parameters, which the
  routed netlist does not have. It now takes a window's range from the driven
  ``range_b``, counts hold periods by the strobe at falling clock edges, and
  holds the run lengths as its own constants. Its reset check now requires all
  seven outputs to be exactly their reset values, where it checked five.
- **Too many hold buffers.** The first routed netlist carried 42 hold
  buffers, from a 0 ns minimum input delay on ``comp``, 0.25 ns of hold
  uncertainty and a 0.2 ns margin. ``comp`` changes only after a strobe, so
  its minimum delay is now 1 ns, with 0.05 ns of hold uncertainty and a
  0.1 ns margin; four buffers remain and the hold slack is 0.16 ns.
- **Slow corner.** ss at 1.60 V is slower at -40 C than at 100 C (setup slack
  9.96 against 10.41 ns), so both timing corners are taken at -40 C.
- **Clock tree power.** The flow's default tree, five clkbuf_16 for 34
  registers, put its own power estimate a third higher. The tree is built from
  clkbuf_2 and clkbuf_4.
- **Activity of a few pins.** OpenSTA matches VCD variables to cell pins, so a
  VCD of the wrapper's ports annotated only 12 pins. The power bench's
  wrapper dumps one level deeper, which annotates all 558, and the post-script
  fails if any pin is left without activity.
- **One logic model card.** ngspice keeps the first definition of a
  subcircuit, so the power bench could not swap the logic's card inside
  ``channel``. ``make gate`` writes copies of ``circuits/channel.sp`` and of
  the bench setup that differ in that card alone, and checks the substitution.
  The routed netlist's seven outputs follow the RTL's sequence 0.1 to 0.2 ns
  later. Logic power is 71.9 uW: 46.4 uW in the registers, 22.1 uW in the
  clock tree, 3.2 uW in the gates and 0.29 uW in the boundary drivers, most of
  it the clock pins of 34 registers at 32 MHz.

Overload
--------

- **Electrode glitch at the overload reset.** In range B with the Randles
  cell, ``we`` rose 63 to 87 mV for about 0.5 us after the reset switch closed
  on the overload's charge (``overload_b`` in the clean-clone CI run of commit
  e90768e, 87 mV at ff_hot). The switch put the capacitor's voltage on the
  amplifier output straight onto ``we``, and at that speed the electrode is
  only its 5 kohm. The two-step reset (see Integrator) fixes it:
  ``overload_b`` reads 4.1 mV at tt on the schematic, with the comparator's
  kick removed as well.
- **Overload found too late.** 64 equal bits let the integrator reach its
  rail in range B above about +250 nA, and ``we`` then went with the cell for
  tens of microseconds. Range B now flags overload after 12 equal bits, which
  inputs within the specified +-8 nA never make, and range A after 32.

Benches
-------

The cost entries below compare hand reruns of one run folder of
``loop_pos250`` at tt (``signoff sim``, commit 690a7b2, the core extracted),
stopped 40 periods after the first ``bit_valid``: 107 us, the whole hold and
40 counted periods. Each pair ran side by side on two pinned cores, since the
same run took 10 % more or less CPU time as the machine's load changed.

- **The +-400 nA loops ran twice.** The model bench's transistor loops and
  the benches ``loop_pos400`` and ``loop_neg400`` simulated the same deck with
  the same sources at every corner, and gave the same counts in the
  clean-clone CI run of commit 0b78bf8. The locked bitstream rows and the kick
  rows now read the model bench's loops, and the two benches are gone, which
  saves six runs of about 9 CPU-minutes.
- **Shorted dummies.** The extracted core held 44 dummy transistors with all
  four terminals on one rail. They carry no current and no charge, but the
  simulator evaluates each at every iteration, with the kit's body resistor
  network. ``make simulated`` now copies signoff's extraction of each drawn
  block without them (``layout/simulated.py``), and the channel's
  configuration simulates that copy, which signoff matches against the
  schematic. The 107 us run took 79,057 time points and 212.4 CPU-seconds with
  them and 79,053 and 171.5 without (-19 %), with the same 40 bits, a 3.6666 mV
  kick in both and ``int_out`` within 0.4 uV at the end. With the control
  amplifier and the bias drawn too (58 dummies), the same run took 226.0
  CPU-seconds with the dummies and 188.2 without (-17 %, a later pair of the
  current tree's deck). The blocks' own configurations keep signoff's
  extraction.
- **Smaller logic drivers, rejected.** ``buf_1`` and ``inv_1`` in place of
  ``buf_2`` and ``inv_2`` on the eight control lines took 18 transistors of
  the kit's 1.8 V models out, each about 1.7 times the cost of a 5 V device:
  78,292 points and 10 % less CPU time (not pinned), the same bits and a
  3.6600 mV kick. But ``ls_switch`` at tt read a window error of 0.173 ns
  against 0.058 ns, since the two cells' delays differ more, so the drivers
  stay.
- **Looser relative tolerance, rejected.** ``reltol=2e-3`` in the channel
  benches gave 74,955 points and about 18 % less CPU time (not pinned), the
  same bits and a 3.6661 mV kick. It loosens every row's Newton and
  truncation tolerances, and the charge benches need 1e-5, so it was not
  taken.
- **Truncation tolerance.** ``trtol=14`` gave the same 79,053 points and the
  same waveform. The steps are set by the clock's breakpoints, not by the
  truncation error, which the loop run's step pattern shows: after each
  corner of the pulse the step restarts near 0.5 ns and doubles, nine points
  a half period.
- **Cores shared.** Eight copies of a 47 us channel run, each pinned to its
  own core, took 75.6 to 84.3 CPU-seconds each, against 46.8 for one alone,
  50 to 52 with four running, 53 to 58 with six and 53 to 58 with seven. The
  machine's cores share more than they show, so CPU time grows with the
  number of runs side by side, and the first clean-clone CI run of this
  change (commit ff7f709), which ran eight workers and the model's two loops
  on top, took 225 CPU-minutes. signoff now runs at most seven simulations
  at once (``make signoff``) and the model bench runs its loops one after the
  other. With six the clean-clone CI run of commit 3b0ffc3 took 168
  CPU-minutes and 31.4 minutes, its channel runs keeping all six workers busy
  to the end; with seven that of commit 1fbaf0e took 159 and 26.0.
- **Strobes during the hold.** The comparator's strobes in the 64-period hold
  cost about a quarter of the hold's time points and are not used (see
  Conversion control). Without them, ``loop_pos250`` at tt took 237,539
  points against 247,205, ``zero_b`` at tt and 70 C 103,718 against
  148,719, ``overload_b`` 76,157 against 92,835 and ``start_b`` 93,211
  against 103,227. Their figures stayed: 181 ones, -0.25703 %FS and a
  3.7628 mV kick; 7.8993 pA against 7.9056 pA; 3.9613 mV; 31 ones.
- **Review benches' lengths.** In the overload runs of the clean-clone CI
  run of commit ff7f709, ``overload`` rose 11 us after the first
  ``bit_valid`` at every corner, and in eight of the nine runs the worst
  excursion of ``we`` came within that microsecond. At ss_cold the reset's
  second step came 54.4 us after the first ``bit_valid``, and at +500 nA it
  set that run's figure (4.90 mV). The runs stop at 60 periods, 5.6 us
  later, so they were not shortened. The other review benches stop within two periods
  of their last reading.

- **Demo on a fresh clone.** ``make demo`` built the RTL but not the layout,
  so on a fresh clone it stopped with "layout of core: there is no file
  build/layout/core.gds". It now builds the simulated netlists of the drawn
  blocks first, as ``make crossings`` and ``make signoff`` do.
- **CPU time by bench.** From the clean-clone CI run of commit 1fbaf0e on
  8 cores with seven simulations at once, each run's time from its deck to
  its log, channel benches on the extracted blocks; the model bench counts
  its own ngspice jobs. That ``.ci/run`` took 26.0 minutes and 159
  CPU-minutes (user and system time of the whole run), within the 30 minutes
  and 200 CPU-minutes that CI is held to, and gave every figure of the run
  of commit 3b0ffc3, which with six simulations at once took 31.4 minutes
  and 168 CPU-minutes. The run of commit 2db46ce, which changed only a
  time-out, comments and the layout scripts' folder set-up, gave the same
  figures in 28.7 minutes and 172 CPU-minutes, its loop runs 8.8 CPU-minutes
  each, so the same work varies by about a tenth from run to run on this
  machine. Before this step the run of commit 01de0e6, with the
  core alone drawn, took 36.0 minutes and 260 CPU-minutes. The build took
  1.6 minutes, the channel's two faults 1.2 and the three block
  configurations about 1.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - CPU-minutes
     * - ``model``
       - 3 with loops, 1 without
       - 50.2 (its own count: 0.6 to 0.7 of block runs and 15.4 to 16.3 of two loop runs one after the other, at each corner)
     * - ``overload_b_source``
       - 6
       - 15.2
     * - ``startup_cell``
       - 6
       - 13.7
     * - ``start_b``
       - 3
       - 10.6
     * - ``comp_threshold``
       - 30
       - 10.5
     * - ``zero_b``
       - 3
       - 9.4
     * - ``range_aba``
       - 1
       - 9.0
     * - ``loop_pos250``
       - 1
       - 7.9
     * - ``overload_b``
       - 3
       - 7.4
     * - ``gain_b``
       - 3
       - 7.4
     * - ``dvdd_late``
       - 3
       - 6.0
     * - ``power``
       - 1
       - 2.1
     * - ``logic_flow``, ``logic_bench``
       - 1 each
       - under 0.1 each; the flow itself runs in ``make gate`` before signoff
     * - the other block benches, together
       - 135
       - 2.3
     * - ``signoff/bias.toml``, ``signoff/core.toml``, ``signoff/ctrl_amp.toml``
       - each whole
       - 0.86 and 0.34 for the bias and the control amplifier (whole runs while drawing them); the core took 33 s of wall time in this run, its CPU time not counted

- **CI time-out on a slower machine.** The clean-clone CI run of commit
  3fce9a7, which changed a sentence of the datasheet alone, failed: at tt
  ``loop_pos250`` had not finished after its 20-minute time-out. The whole
  run took 58.7 minutes on 8 cores and 371 CPU-minutes. Its machine is
  slower than that of the runs above: ``loop_pos250`` at tt took 15.6
  CPU-minutes alone (``signoff sim``, 237,539 time points and the same
  figures as before) against 7.9 with six others in the run of commit
  1fbaf0e, and from deck to log, with seven simulations at once in both
  runs, the channel benches of the table took 1.7 (``comp_threshold``) to
  3.4 (``power``) times as long, ``zero_b`` 26.3 minutes against 9.4 and
  ``range_aba`` 22.4 against 9.0, and the model bench 42 of its 45
  minutes. The time-outs guard against a hung run, so ``patience = 2`` in
  ``signoff/channel.toml`` doubles them. The clean-clone CI run of commit
  94e33b4, which made that change, then passed with the same figures in
  58.9 minutes and 367 CPU-minutes, ``loop_pos250`` taking 23.7 minutes
  from deck to log. The CI budget is missed on this machine (pending
  ``ci_time``) until the loop runs are cheaper (pending ``loop_run_time``).
- **CI failed on the project's CI machine.** The project's CI run of
  commit 0276a48 ended after 6041 s with the channel's spec check failed.
  The part of its output on record lists only notes and the verdict, so it
  does not name the row; the run is not repeated here. It ended about 90
  minutes after the channel's runs began, which is when the model bench's
  doubled 45-minute time-out ends a run that outlives it, so a slow machine
  is the likely cause. The fix taken is a cheaper run (the next entries).
- **Clock without corners.** Most of a channel run's time points were the
  clock's: ngspice restarts its step after each corner of a pulse source, so
  a clock period with no strobe took 18 points and the 64-period hold 576 a
  microsecond, for a clock that reaches no analog node, only the bridge into
  the conversion control. The bench clock is now
  dvdd/2*(1 + tanh(4*sin(...))) through the same 50 ohm, with 2.7 ns edges
  (10 to 90 %) and no corner, and a source on a node of its own puts a
  time point 10 ps after each of the three rising edges of a loop period on
  which the logic's outputs change (``benches/channel_setup.inc``). There
  the logic sees the edge on time; at the other edges it sees it at the
  next time point, at most one 10 ns step late, which moves only its count.
  The clock bridge now switches at mid-rail. On a hand rerun of the
  ``loop_pos250`` run folder at tt stopped 24 periods after the first
  ``bit_valid``, the pulse took 57,366 points and 314 CPU-seconds and the
  new clock 15,096 and 103, with the same 24 bits and ``we`` and
  ``int_out`` within 0.1 mV of the pulse run throughout. In ``signoff sim``
  at tt (commit 56b3035, extracted blocks, up to four runs side by
  side) ``loop_pos250`` took 88,537 points and 10.5 CPU-minutes against
  237,539 and 15.6 alone, with 181 ones, -0.25703 %FS and a 3.7666 mV kick
  (3.7628 before); ``gain_b`` read -1.4742 % (-1.4780 before) in 3.2
  CPU-minutes, ``zero_b`` 7.9401 pA (7.8993) in 4.9, ``overload_b``
  3.9667 mV (3.9613) in 2.7, ``start_b`` 31 ones in 4.2 and ``range_aba``
  0.9 counts and no wrong period, as before. A counted loop period still
  takes about 310 points, 240 of them in the strobe's period and the two
  after it, where the comparator decides and the gates and ``bit_valid``
  switch; the hold now takes 109 a microsecond.
- **Clock edge 20 ps late.** The first run of that clock read -0.947 % in
  ``gain_b`` and 14.0 pA in ``zero_b``. ngspice put the braced parameter
  into the clock's expression as bare text, so ``time - {clock_edge_time -
  10p}`` became ``time - 10n - 10p`` and the clock crossed mid-rail 10 ps
  after the added time point instead of before it. The logic then saw each
  of those edges at the point after, 0.1 to 0.3 ns late by a different
  amount at each edge, and range B's windows came out 0.15 to 0.19 ns long
  (gate drives in a hand rerun of ``gain_b`` at tt, stopped four periods
  after the first ``bit_valid``). The crossing time is now its own
  parameter and every braced term is in parentheses. In the same rerun both
  copies' gate drives then switched at the times they switch with the pulse
  clock, within 0.001 ps, each window 31.25 ns.
- **Clock in the event domain, tried again.** A digital clock (a NAND fed
  back through half a period) took 14,385 points on the 24-period rerun
  above, but Icarus reported time reversal ten times: d_cosim runs the logic
  to the end of each analog step, and when an output edge falls inside a
  long step the step is cut back after the logic has passed it. The clock
  also stops being a real clock through a real source impedance, so it
  stays analog (design review R29).
- **Threshold bench's step cap.** ``comp_threshold`` capped its step at
  2 ns over 109 us. The strobe's corners set the steps through each
  decision, and between strobes ``int_out - we`` moves 6 uV in 20 ns, so
  the cap is now 20 ns. One mismatch sample at tt read a threshold of
  0.553 mV against 0.559 mV in 20.7 CPU-seconds against 48.9; the row over
  30 samples at tt (``signoff sim``) read -2.295 to +2.272 mV against
  -2.351 to +2.314 mV, within the 0.3 mV that one strobe moves the sweep,
  in 8.3 CPU-minutes against 21.0.
- **CPU time by bench, commit 56b3035.** The clean-clone CI run of the
  commit that brought the clock without corners took 39.5 minutes on 8 cores
  and 230 CPU-minutes (13,627 s user and 151 s system) on the slower
  machine, against 61.0 and 373 for the run of commit 0276a48 on the same
  machine, with every figure met as before and the datasheet's figures
  moved only in their last digits (the zero-input error at ss_cold from
  -0.71 to -0.27 pA, the threshold row above). Each run's time from its
  deck to its log, seven simulations at once; the model bench counts its
  own ngspice jobs (1.3 CPU-minutes of block runs and 25.5 to 26.0 of its
  two loop runs at each corner, 27.6 minutes from start to end at tt, the
  longest run in CI).

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - CPU-minutes (0276a48)
       - CPU-minutes (56b3035)
     * - ``model``
       - 3 with loops, 1 without
       - 120.9
       - 83.9
     * - ``overload_b_source``
       - 6
       - 37.8
       - 18.9
     * - ``zero_b``
       - 3
       - 22.9
       - 18.7
     * - ``start_b``
       - 3
       - 29.0
       - 15.7
     * - ``loop_pos250``
       - 1
       - 17.3
       - 13.6
     * - ``range_aba``
       - 1
       - 22.2
       - 13.1
     * - ``gain_b``
       - 3
       - 14.8
       - 11.8
     * - ``startup_cell``
       - 6
       - 36.0
       - 11.5
     * - ``overload_b``
       - 3
       - 16.1
       - 8.9
     * - ``comp_threshold``
       - 30
       - 21.0
       - 8.5
     * - ``dvdd_late``
       - 3
       - 15.1
       - 5.6
     * - ``power``
       - 1
       - 4.2
       - 2.9
     * - the other benches, together
       - 137
       - 5.6
       - 5.2
     * - the channel's runs in all
       -
       - 362.9
       - 218.3


- **Range B gain on the extracted core.** ``gain_b`` read each window's
  charge 5.0 to 6.3 % below 600 nA times one clock on the extracted core, and
  ``zero_b`` moved from +45 pA on the schematic to -124 to -166 pA, while the
  copies' DC currents through the core matched within 0.03 %
  (``core_copy``). Two causes were found in instrumented reruns of the
  extracted ``gain_b``. Each switch gate hung on a level shifter's weak
  pull-up, so a switch opened over about 8 ns, and at the end of a window
  the charge on ``steer`` ran back through the opening output switch into
  the dump. And a window's charge lifted ``steer`` by Q over the 1 pF filter
  capacitor, taking the copy's drain (about 90 fF with wiring) with it, whose
  charge then went to the dump. Each switch now has its own inverter, fed by
  the shifter output that falls when the switch must open, and the filter
  is two 30 by 30 um MIM capacitors (3.65 pF, the largest the kit's
  generator draws) with 13 kohm, which keeps its 50 ns. ``gain_b`` then read
  -1.53 % at tt, -1.83 % at ss_cold and -1.31 % at ff_hot, and ``zero_b``
  +7.5, -0.9 and +8.9 pA (``signoff sim``, extracted core, commit f6ae1cb).
  The copy's drain now floats for about 5 ns at each edge and rises about
  0.1 V at tt.
- **Filter charge in the gain reading.** About 0.8 % of the remaining
  ``gain_b`` figure is the reading, not lost charge. The post counts 500 pF
  at ``we``, but the filter capacitor follows ``we`` through its resistor and
  at count 15 still holds its share of the window's charge, since the
  integrator has taken only about a tenth of it. Read again with 503.7 pF,
  the same tt run gives -0.71 %. The post is left as it is, so the row reads
  the larger error.

- **Clock pin load and run time.** The 20 fF wire load on the clock pin,
  behind the bench's 50 ohm source, is a 1 ps pole. Its truncation error
  forced small steps at every clock edge, about 40 % of all time points. We
  removed it, since it moves no figure: ``loop_pos250`` at tt read
  +0.526 %FS with it and +0.526 %FS without, and took 293,000 time points and
  7.0 CPU-minutes instead of 453,000 and 10.
- **Clock edges and run time.** On the extracted core a loop run took 11.3
  CPU-minutes at tt, three quarters of its time points at the clock's
  edges: after each corner of the pulse ngspice restarts at a tenth of the
  shorter of its last step and the next segment, then doubles, so a 1 ns
  edge cost about twelve points and a clock period 24. With 5 ns edges (4 ns
  from 10 to 90 %, as from a CMOS clock source) a period takes about 18.
  ``loop_pos250`` at tt (``signoff sim``, extracted core) read 181 ones,
  -0.256 %FS and a 3.81 mV kick either way, and took 7.9 CPU-minutes
  instead of 11.3 with other runs on the machine. Device bypass took a fifth
  more off but moved the kick to 4.9 mV, a figure 1 mV from its limit, so it
  is not used. Still short of the 5 CPU-minutes asked
  (pending ``loop_run_time``).
- **Clock edges seen late by the logic.** With 5 ns edges ``gain_b`` at tt
  read -7.24 % instead of -5.54 %. An XSPICE ``adc_bridge`` looks at its input
  only at the simulator's time points and does not interpolate, and inside a
  5 ns edge the points lie 0.5 to 2 ns apart, so each mid-rail crossing was
  seen late by a different amount and range B windows came out short. The
  clock now has its own bridge that switches at the top of the pulse, whose
  corners are time points. ``gain_b`` at tt (``signoff sim``, extracted core)
  then read -5.538 % with 5 ns edges and the same with 1 ns edges (a hand
  rerun of that deck), ``zero_b`` -137.8 pA and ``loop_pos250`` 181 ones,
  -0.256 %FS and a 3.81 mV kick, as before.
- **Node sets on the level shifters.** The channel benches set the shifters'
  outputs with ``.nodeset`` for the operating point. They never held: with
  dvdd at zero the operating point put both outputs of every shifter near
  2.75 V, which ``dvdd_late`` showed, and the extracted core names the inner
  nets differently, so ngspice stopped on them. They are gone. dvdd still
  rises 0.5 us into every run and the logic then holds the reset, long before
  any reading.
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
