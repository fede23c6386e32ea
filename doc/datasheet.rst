Potentiostat current-to-digital channel
=======================================

The channel holds a carbon-fibre working electrode at a set redox potential
and turns its current into a first-order, single-bit delta-sigma bitstream at
a 1 MHz loop rate, in SKY130 with 5 V devices on a 3.0 to 3.6 V supply and
its conversion control on the 1.8 V logic rail.

A control amplifier drives the counter electrode so that the reference
electrode sits at ``vredox``. The working electrode ``we`` is the virtual
ground of an active integrator held at twice ``vredox``, so the cell
potential equals ``vredox`` at any supply. Matched source and sink copies of
the 600 nA reference current are steered into ``we`` for a counted number of
31.25 ns clock periods in each 1 us loop period, with the polarity chosen by
a clocked comparator on the integrator output. Range A gates all 32 periods
(full scale ±600 nA) and range B gates one (±18.75 nA). The range changes
only the logic, never an analog gain.

After N loop periods with N1 ones the current is

.. math::

   I = 600\ \mathrm{nA} \cdot \left(\frac{2 N_1}{N} - 1\right) \cdot \frac{g}{32}

where g is 32 in range A and 1 in range B. Anodic current leaves the channel
at ``we`` and reads positive. A sinc-squared decimator after the bitstream
gives samples at 1 kS/s.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Range
     - Function
   * - ``vdda``
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - ``dvdd``
     - supply
     - 1.62 to 1.95 V
     - logic supply; may come up after ``vdda``, the copies then stay dumped
       and the integrator in reset
   * - ``vss``
     - supply
     - 0 V
     - the one ground of both rails
   * - ``vredox``
     - input
     - 1.0 V
     - redox reference; ``we`` is held at twice it
   * - ``iref``
     - input
     - 600 nA in, pin at 2.37 to 2.58 V
     - reference current; feed it from a cascoded source
   * - ``we``, ``re``, ``ce``
     - analog
     -
     - working, reference and counter electrodes
   * - ``clk``
     - input
     - 32 MHz, dvdd levels
     - conversion clock
   * - ``rst_n``
     - input
     - dvdd levels
     - asynchronous reset, released through a synchroniser
   * - ``range_b``
     - input
     - dvdd levels
     - 0 selects range A, 1 range B; takes effect at the next loop period
       after a 64-period hold
   * - ``alt_test``
     - input
     - dvdd levels
     - forces alternating feedback for the zero-input test
   * - ``bit_out``, ``bit_valid``
     - output
     - dvdd levels
     - the bitstream, one bit each loop period, valid while ``bit_valid``
       pulses
   * - ``overload``
     - output
     - dvdd levels
     - raised after 32 equal bits in range A or 12 in range B, which a DC
       input above about 94 % of full scale in range A and 82 % in range B
       makes; the integrator is then held in reset and conversion restarts
       after the hold

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply ``vdda``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply ``dvdd``
     - 1.62
     - 1.8
     - 1.95
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock frequency
     -
     - 32
     -
     - MHz
   * - Reference current into ``iref``
     -
     - 600
     -
     - nA
   * - Electrode DC current in range A, before the overload counter trips
     - -562
     -
     - 562
     - nA
   * - Electrode DC current in range B, before the overload counter trips
     - -15.37
     -
     - 15.45
     - nA

The signed-off corners are tt (3.3 V, 1.8 V, 27 C), ss_cold (ss, 3.0 V,
1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 3.6 V, 1.95 V,
70 C, low resistors and capacitors).

The benches' Randles cell is 5 kohm from ``ce`` in series with 500 pF in
parallel with 20 Mohm, with ``re`` tied to ``ce``.
The bench cell's 20 Mohm is a plain resistor, which carries about 50 nA at
the 1.0 V cell potential. The rows' currents include it (a +250 nA run has a
200 nA source), and range B, whose full scale is 18.75 nA, is run with the
zero-current input. That input is the 500 pF double layer alone from ``we``
to ground, with a bench source where a row names a current. The exceptions
are the range B overload rows, which use the cell's 50 nA to overload the
range, and the noise row with the cell, in which a bench source carries that
50 nA. In reset with the 500 pF zero-current input the integrator's phase
margin is below 45 deg.

The overload counter limits the DC input below full scale. A first-order
loop at a duty p of ones makes runs of about p/(1 - p) equal bits, so the
counter's 32 equal bits in range A and 12 in range B are reached above the
currents given, which come from the model's records (*Model records*, from
the parameters of the block runs at tt in the clean-clone CI run of commit
3b0ffc3, each input held for 4096 periods). Within them the channel converts
without an overload. Above them a run of equal bits raises ``overload``, and
conversion restarts after each 64-period hold.

Electrical characteristics
--------------------------

Each figure comes from the bench named in ``signoff/channel.toml`` for its
row, at the corners given, on the netlist given: the drawn blocks (core,
control amplifier and bias) extracted with their capacitance, one of them
alone, a block's schematic, the errors-and-noise model with its parameters
from block runs at the same corner, or the routed logic. The extracted
blocks are simulated without their shorted dummy transistors. Mismatch rows give the mean ±3 sigma over 30
fixed-seed samples at tt, and their typical column is empty. Noise figures
are estimates from ``.noise``, since ngspice has no periodic noise analysis.
The zero-input row leaves out mismatch, and no row gives the zero-input error
with it.

.. include:: characteristics.rst

Typical curves
--------------

.. figure:: loop_pos250.png

   Integrator output, ``we`` and the bitstream at +250 nA in range A, from
   the last hold periods into the counted ones, on the extracted blocks at
   tt, from the ``loop_pos250`` run of the clean-clone CI run of commit
   3b0ffc3 (``make plots``).

The integrator output ramps down while the source copy is steered in and up
while the input current alone flows, and ``we`` moves by a few millivolts at
each polarity change.

.. figure:: transfer_a.png

   Range A transfer and its deviation from the line through the end points
   at +-580 nA, from the model with its parameters from the block runs at
   tt of the same CI run.
   Each point is the mean of the 1 kS/s decimator output over 16 ms. The
   model has no overload counter; on the channel the counter trips above
   +-562 nA.

.. figure:: noise_b.png

   Range B at zero input after the sinc-squared decimator, from the model
   with its seeded noise sequences, which are fitted to the ``.noise``
   estimate of the amplifiers and copies, parameters from the same CI run.
   The shaded band is 1 to 100 Hz.

The model's records, with their figures and failures, are in *Model records*
(``make model-records``).
The model agrees with the transistors on the 256-cycle count at +-400 nA
(rows ``model_agreement_pos400`` and ``model_agreement_neg400``).

Layout
------

.. figure:: core_layout.png

   The drawn core: integrator, comparator, gated reference and level
   shifters, 480 by 115 um.

.. figure:: ctrl_amp_layout.png

   The control amplifier, 125 by 68.6 um.

.. figure:: bias_layout.png

   The bias, 283.7 by 163 um, with the 20 pF decoupling of ``vdump`` in
   twelve MIM units.

The copy stacks are common-centroid arrays with dummies inside one guard ring
each, and the input pairs of the integrator and comparator are interdigitated
or crossed with dummies. The control amplifier's input pair, mirror load and
class-AB bias pair are each an ABBA row of half-width units between dummies,
and the bias's divider resistors are interleaved bars with a dummy at each
end. ``make layout`` draws the three blocks from ``layout/core.tcl``,
``layout/ctrl_amp.tcl`` and ``layout/bias.tcl``. Their pins lie on the
blocks' edges.
