Model records
=============

Written by ``make model-records`` (model/records.py) from the parameters of the model bench's block run at tt on the extracted core in the clean-clone CI run of commit 01de0e6.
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
     - 0.0036 %FS
     - met, stretch limit 0.05 %FS over +-500 nA
   * - B
     - +-18 nA
     - 0.650 %
     - 16.1 pA
     - 0.0002 %FS
     - recorded, no limit

Range B at zero input with the seeded noise sequences (seed 7), 4 s of
1 kS/s samples: 1.81 pA rms from 1 to 100 Hz (Welch, 1 Hz bins), mean 16.1 pA.
The model's noise is the .noise estimate of the amplifiers and copies, fitted from 1 to 500 Hz.

The records took 351 CPU-seconds of Python.
