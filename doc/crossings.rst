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

The figures are from the run of ``make crossings`` (``CROSSING_JOBS=2``) at revision fc2a1a4, with every
cell drawn and extracted, the body-tied followers with their isolboxes among them, and the pixel benches
at 20 Mfps. Every locked row of the specification that the benches print holds at every crossing. The
lowest linear swing is 1.206 V at ff_hot_low, and the lowest OUT100 signal 1.265 V at ff_hot_wcs. The
comparator was changed after this run (see the design notes), which moves the power row and the
comparator's own block rows but none of the others.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - sf_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``function`` (V)
     - 1.420
     - 1.450
     - 1.477
     - 1.500
     - 1.422
   * - ``conversion_gain`` (uV/e-)
     - 9.91
     - 9.90
     - 8.95
     - 10.02
     - 8.84
   * - ``linear_swing`` (V)
     - 1.206
     - 1.214
     - 1.905
     - 1.257
     - 1.766
   * - ``lag`` (%)
     - 0.26
     - 0.39
     - 0.41
     - 0.29
     - 0.25
   * - ``hdr_out50`` (V)
     - 1.536
     - 1.531
     - 1.392
     - 1.593
     - 1.354
   * - ``hdr_out100`` (V)
     - 1.469
     - 1.452
     - 1.267
     - 1.479
     - 1.265
   * - ``power`` (uW)
     - 205
     - 191
     - 251
     - 190
     - 269
   * - ``dark_offset`` (mV)
     - 75
     - 20
     - 48
     - 54
     - 76

The ``follower`` block bench of that run read a gain of zero at every crossing, because its DC sweep
followed its transient (design notes). Its rerun with the sweep first (``signoff sim
signoff/crossings.toml follower --corner ... --samples 0``) reads a gain of 0.973 to 0.975, a gate-source
voltage of at most 0.690 V (ss_cold_bcs), a return after a saturated frame within 6.4 mV and a power of
at most 31.9 uW.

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
against 30 mV). The trim search at every corner (``trim_corner``), the frame-rate modes and the mismatch
runs were not run at the crossings, except the 50 Mfps lag and function runs recorded in the design
notes.
