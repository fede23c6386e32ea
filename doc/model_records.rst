Model records
=============

Written by ``make model-records`` (model/records.py) from the parameters of the model bench's block run at tt on the extracted blocks in the clean-clone CI run of commit 3b0ffc3.
Each transfer point is the mean of the sinc-squared samples at 1 kS/s over
16 ms of a DC input, noise off; gain and offset come from the end points.

.. list-table::
   :header-rows: 1

   * - Range
     - Span
     - Gain error
     - Offset
     - INL
     - Result
   * - A
     - +-580 nA
     - 0.004 %
     - 16.8 pA
     - 0.0037 %FS
     - met, stretch limit 0.05 %FS over +-500 nA
   * - B
     - +-18 nA
     - 0.649 %
     - 16.0 pA
     - 0.0008 %FS
     - recorded, no limit

Range B at zero input with the seeded noise sequences (seed 7), 4 s of
1 kS/s samples: 1.81 pA rms from 1 to 100 Hz (Welch, 1 Hz bins), mean 16.0 pA.
The model's noise is the .noise estimate of the amplifiers and copies, fitted from 1 to 500 Hz.

Input range left by the overload counter
----------------------------------------

The counter raises ``overload`` at a run of equal bits, and a first-order loop
at a duty p of ones makes runs of about p/(1 - p), so the counter trips below
full scale. Each input was held for 4096 periods from a reset integrator, noise off,
and stepped up from the start given; the table gives the largest input of each
sign below the first that tripped.

.. list-table::
   :header-rows: 1

   * - Range
     - Trips at
     - Step
     - Positive
     - Negative
     - Of full scale
   * - A
     - 32 equal bits
     - 0.5 nA
     - +562.000 nA
     - -562.000 nA
     - 93.7 %
   * - B
     - 12 equal bits
     - 0.025 nA
     - +15.450 nA
     - -15.375 nA
     - 82.0 %

The records took 324 CPU-seconds of Python.
