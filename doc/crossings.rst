Crossings
=========

The corners of the sign-off run are tt, ss_cold and ff_hot. The specification's ranges (3.0 to 3.6 V,
0 to 85 C) also allow the crossings below, which were run once outside CI with every block's bench and
the ``frames``, ``gain``, ``swing``, ``lag`` and ``hdr`` benches:

.. code-block:: sh

   make crossings

The target runs ``signoff sim signoff/crossings.toml BENCH --corner ff_hot_low,sf_hot_low,ss_cold_high,
ss_cold_bcs,ff_hot_wcs`` for each bench and keeps every row it prints in
``build/crossings/summary.txt``, misses included.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ff_hot_low
     - ff
     - 3.0
     - 85
     - bcs
   * - sf_hot_low
     - sf
     - 3.0
     - 85
     - bcs
   * - ss_cold_high
     - ss
     - 3.6
     - 0
     - wcs
   * - ss_cold_bcs
     - ss
     - 3.0
     - 0
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6
     - 85
     - wcs

Results
-------

The figures are from the run of ``make crossings`` at revision af8e7a3, with every cell drawn and
extracted and the pixel benches at 20 Mfps. Every locked row of the specification that the benches print
holds at every crossing, the linear swing among them. At the sign-off corner ff_hot (3.6 V) the linear
swing misses (see the pending list), while ff_hot_low and ff_hot_wcs pass, because the span passes only
where the top of the ramp's compression cancels the followers' expansion, and that balance moves with
the supply.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - sf_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``function`` (V)
     - 1.268
     - 1.277
     - 1.283
     - 1.319
     - 1.251
   * - ``conversion_gain`` (uV/e-)
     - 9.70
     - 9.70
     - 8.77
     - 9.80
     - 8.66
   * - ``linear_swing`` (V)
     - 1.050
     - 1.115
     - 1.717
     - 1.156
     - 1.611
   * - ``lag`` (%)
     - 0.33
     - 0.30
     - 0.45
     - 0.34
     - 0.31
   * - ``hdr_out50`` (V)
     - 1.358
     - 1.342
     - 1.217
     - 1.393
     - 1.195
   * - ``hdr_out100`` (V)
     - 1.296
     - 1.271
     - 1.108
     - 1.293
     - 1.118
   * - ``power`` (uW)
     - 201
     - 189
     - 248
     - 188
     - 265
   * - ``dark_offset`` (mV)
     - 22
     - -16
     - 15
     - 17
     - 27

The run before every cell was drawn, on the schematics with the extracted mirror_core, gave a lowest
linear swing of 1.107 V (sf_hot_low) and a lowest OUT100 signal of 1.104 V (ss_cold_high). The first run
of the crossings, before the GP replica's current was doubled and VBNC lowered, found lag of 1.19 % at
ff_hot_low and 1.49 % at sf_hot_low, and a linear swing of 0.30 V at sf_hot_low. Both were mended in the
circuit (see the design notes).

The block benches' stretch rows miss at the crossings where they miss at the corners: the gate-node and
photodiode-node pole budgets and M9's transconductance, which the reset clamp has replaced as the cure
for lag, the trim DAC's mean current over the compare frame after its first full-scale step, and the
comparator's power and decision time. They are listed in the pending list. The trim search at every
corner (``trim_corner``), the frame-rate modes and the mismatch runs were not run at the crossings.
