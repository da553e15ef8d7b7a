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

The figures are from the run of ``make crossings`` at this revision, on the schematic with the extracted
mirror_core. Every locked row of the specification that the benches print holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - sf_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``function`` (V)
     - 1.255
     - 1.268
     - 1.264
     - 1.331
     - 1.213
   * - ``conversion_gain`` (uV/e-)
     - 9.60
     - 9.60
     - 8.59
     - 9.75
     - 8.45
   * - ``linear_swing`` (V)
     - 1.108
     - 1.107
     - 1.687
     - 1.150
     - 1.573
   * - ``lag`` (%)
     - 0.34
     - 0.52
     - 0.18
     - 0.20
     - 0.19
   * - ``hdr_out50`` (V)
     - 1.350
     - 1.334
     - 1.200
     - 1.385
     - 1.179
   * - ``hdr_out100`` (V)
     - 1.298
     - 1.272
     - 1.104
     - 1.293
     - 1.114
   * - ``power`` (uW)
     - 185
     - 173
     - 226
     - 174
     - 242
   * - ``dark_offset`` (mV)
     - 8
     - -36
     - 1
     - -22
     - 36

The first run of the crossings, before the GP replica's current was doubled and VBNC lowered, found lag
of 1.19 % at ff_hot_low and 1.49 % at sf_hot_low, and a linear swing of 0.30 V at sf_hot_low. Both were
mended in the circuit (see the design notes), and the lag and swing rows of the sign-off run keep the
causes covered at ss_cold and ff_hot.

The block benches' stretch rows miss at the crossings where they miss at the corners: the gate-node and
photodiode-node pole budgets and M9's transconductance, which the reset clamp has replaced as the cure
for lag, the mirror bench's mid-code current, which M6a now offsets on purpose, the trim DAC's code-step
settling, and the comparator's power and decision time. They are listed in the pending list. The trim
search at every corner (``trim_corner``) and the mismatch runs were not run at the crossings.
