Crossings
=========

The corners of the sign-off run are tt, ss_cold and ff_hot. The specification's ranges (3.0 to 3.6 V,
0 to 85 C) allow further crossings of process, supply, temperature and passives. Six of them, listed
below, were run once outside CI with every block's bench and the ``frames``, ``gain``, ``swing``,
``lag``, ``hdr`` and ``lag_trimmed`` benches:

.. code-block:: sh

   make crossings

The target runs ``signoff sim signoff/crossings.toml BENCH --corner`` with the six crossings for each
bench, and ``lag_trimmed`` at each crossing's own temperature, since its row sets 85 C. It keeps every
row that it prints in ``build/crossings/summary.txt``, misses included. The other crossings that the
ranges allow were not run, among them fast silicon at 3.6 V and 0 C, and typical silicon at the ends of
both ranges.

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
   * - ss_hot_low
     - ss
     - 3.0
     - 85
     - wcs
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

The figures are from the run of ``make crossings`` (``CROSSING_JOBS=6``) at revision 0046930, with every
cell drawn and extracted and the pixel benches at 20 Mfps. Every locked row of the specification that
the benches print holds at every crossing, and so does the ``lag_trimmed_hot_low`` row of the project's
own configuration. The lowest function signal is 1.364 V and the lowest OUT100 signal 1.165 V, both at
ss_hot_low, the lowest linear swing 1.209 V at ff_hot_low, and the highest lag 0.64 % at ff_hot_low and
ff_hot_wcs. At each crossing ``lag_trimmed`` first trims a pixel without mismatch in dark frames. Its lag
after 40 uA, which gates nothing, is at most 0.59 % (ss_hot_low).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - sf_hot_low
     - ss_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``function`` (V)
     - 1.426
     - 1.486
     - 1.364
     - 1.480
     - 1.509
     - 1.422
   * - ``conversion_gain`` (uV/e-)
     - 9.97
     - 9.95
     - 8.76
     - 8.99
     - 10.08
     - 8.88
   * - ``linear_swing`` (V)
     - 1.209
     - 1.305
     - 1.312
     - 1.986
     - 1.344
     - 1.842
   * - ``lag`` (%)
     - 0.64
     - 0.52
     - 0.38
     - 0.56
     - 0.55
     - 0.64
   * - ``lag_trimmed_hot_low`` (%)
     - 0.29
     - 0.29
     - 0.12
     - 0.48
     - 0.36
     - 0.25
   * - ``lag_trimmed_beyond``, after 40 uA (%)
     - 0.26
     - 0.09
     - 0.59
     - 0.49
     - 0.24
     - 0.25
   * - ``hdr_out50`` (V)
     - 1.536
     - 1.533
     - 1.291
     - 1.391
     - 1.593
     - 1.353
   * - ``hdr_out100`` (V)
     - 1.467
     - 1.451
     - 1.165
     - 1.265
     - 1.478
     - 1.264
   * - ``power`` (uW)
     - 219
     - 205
     - 199
     - 272
     - 206
     - 284
   * - ``dark_offset``, first frame after the operating point (mV)
     - 64
     - -57
     - -38
     - -3
     - 39
     - 41

The ``follower`` block bench reads a gain of 0.973 to 0.975, a gate-source voltage of at most 0.690 V
(ss_cold_bcs), a return after a saturated frame within 6.4 mV and a power of at most 31.9 uW.

The run before the followers' bodies were tied to their outputs, at revision af8e7a3, gave a lowest
linear swing of 1.050 V (ff_hot_low), with the sign-off corner ff_hot missing at 0.647 V. The run before
every cell was drawn, on the schematics with the extracted mirror_core, gave a lowest linear swing of
1.107 V (sf_hot_low) and a lowest OUT100 signal of 1.104 V (ss_cold_high). The first run of the
crossings, before the GP replica's current was doubled and VBNC lowered, found lag of 1.19 % at
ff_hot_low and 1.49 % at sf_hot_low, and a linear swing of 0.30 V at sf_hot_low. Both were mended in the
circuit (see the design notes).

The block benches' stretch rows miss at the crossings where they miss at the corners: the gate-node and
photodiode-node pole budgets and M9's transconductance, which the reset clamp has replaced as the cure
for lag, the trim DAC's mean current over the compare frame after its first full-scale step, the
comparator's power and decision time, and the 50 fF branch's release pedestal at ff_hot_low (46.5 mV
against 30 mV). The trim search with a planted dark current (``trim_corner``), the frame-rate modes and
the mismatch runs were not run at the crossings, except the 50 Mfps function at ff_hot_low, sf_hot_low
and ff_hot_wcs, where it misses (pending list).
