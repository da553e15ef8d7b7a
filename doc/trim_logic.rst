Trim logic bench
================

``trim_sar`` is verified in Icarus (``iverilog -g2012``) by a self-checking testbench that stands in the
pixel model for the pixel. The Python driver (``cenmir/logic.py``) takes the model's dark signal and
comparator from ``cenmir.model`` and writes them as a table, and the testbench
(``benches/logic/trim_sar_tb.sv``) reads the table with ``$fscanf``. The model's equations are therefore
written once, in Python. ``make logic`` runs the bench and the reset test into ``build/logic``, and the
sign-off bench ``logic`` runs the same command in its own run folder.

Pixel in the testbench
----------------------

Each case is one pixel, given by a source mismatch that puts the comparator's null (``null_code`` with
the comparator's offset) at a chosen code. For every frame of the case the table holds a 64-bit mask of
the model's decision at each code, without the half-LSB cell (bits 0 to 31) and with it (bits 32 to 63),
drawn with that frame's noise sample. At STROBE the testbench sets DECISION to the mask bit at the code
and DONE that the logic presents, so the half-LSB cell in the pixel follows DONE exactly as in the
circuit. The table also holds the residual that the comparator sees after DONE (dark signal plus offset)
at every code.

The pixel parameters are those near tt (IBIAS 6 uA, an LSB of IBIAS/250, 50.9 mV at OUT10). The logic
sees only the sign of each decision, so the result does not depend on the exact values.

Frames of a case
----------------

Frames are 50 ns long, with STROBE at 47 ns and FCLK 1 ns into the next frame (51 ns), read from
``benches/timing.spice``. The FCLK edge early in a frame takes the decision made at the previous frame's
STROBE, and the pixel decides at each STROBE on the code that the frame's own edge left.

.. list-table::
   :header-rows: 1

   * - Frame
     - TRIM
     - Logic
   * - 0
     - rises at 10 ns
     - code and DONE held from the last case
   * - 1
     - high
     - the edge starts the search with code 10000; frame 1 is the first trial's settle frame
   * - 2 to 10
     - high
     - compare frames 2, 4, 6, 8 and 10 decide bits 4 down to 0, settle frames 3, 5, 7 and 9 are ignored
   * - 11 to 13
     - falls in frame 11, rises in frame 13
     - the edge of frame 11 sets DONE and the final code, held to frame 13
   * - 14 to 23
     - high
     - second search, compare frames 15, 17, 19, 21 and 23
   * - 24 to 26
     - falls in frame 24
     - code and DONE held into the next case

Cases
-----

.. list-table::
   :header-rows: 1

   * - Cases
     - Null (LSB)
     - Comparator offset
     - Noise
   * - 32
     - n + 0.5 for n from 0 to 31
     - -3 to +3 sigma in steps of 1 sigma, in turn
     - none
   * - 64
     - uniform over 0 to 32
     - uniform within 3 sigma
     - one sample a frame
   * - 8
     - -0.4, -1.5, -6, -16, 32.4, 33.5, 38, 48
     - -3 and +3 sigma in turn
     - one sample a frame

The comparator's offset sigma is 6.5 mV (``comparator`` bench, 10 mismatch samples at tt, comparator
extracted). Each decision
gets one sample of 9.7 mV rms, the pixel's temporal noise at OUT10 at tt (the ``noise`` bench's estimate of
1273 e- rms times 7.63 uV/e- at OUT10 from the ``gain`` bench). The comparator's own noise and the noise
of OUTR's follower are not included, because ngspice devices are silent in a transient and no bench
estimates them. Samples are drawn with a fixed seed.

Checks
------

After every FCLK the testbench checks the state that the edge left, and it counts an output that moves
away from an FCLK edge as a failure.

.. list-table::
   :header-rows: 1

   * - Frame after FCLK
     - Check
   * - start of each search
     - code 10000, DONE low
   * - edges that end a settle frame
     - DONE low, the code unchanged from the edge before
   * - edges that end a compare frame, trials 1 to 4
     - DONE low, the trial bit set and every lower bit clear
   * - end of the fifth compare frame
     - DONE high, the code equal to the model's ``search`` with the same noise samples, the code within
       the bounds of its null, and the residual with the half-LSB cell within its bound
   * - each held frame
     - DONE high, the code unchanged

A mid-step case without noise must end at code n exactly, with a residual within 0.5 LSB. With noise, a
decision at trial t is high exactly when t lies below the null plus that decision's noise in LSB. A kept
trial therefore lies below the null plus the largest noise sample of the search, and a cleared one at or
above the null less it, so the final code c obeys null - N - 1 <= c < null + N, where N is the largest
noise sample of the search's five compare frames in LSB; the settle frames' samples do not count. The residual with the half-LSB cell is then within
0.5 + N LSB. Rail cases are held to the same code bounds, clamped to 0 and 31, and their residual is not
bounded.

Reset test
----------

``benches/logic/trim_sar_reset_tb.sv`` starts with every input unknown, the clock too, and asserts RST_N.
It counts the unknown bits of CODE and DONE once RST_N is asserted, twice while the clock swings between
unknown and high under reset, with the inputs driven under reset, after RST_N is released, and after each
of 14 FCLK cycles in which TRIM starts a search that runs to DONE. It prints ``unknown_outputs`` and ``reset_checks``.

Figures
-------

A simulator that fails to compile or run, a missing or garbled figure line, a case count that differs
from the table's, or a bench that made no check is an error, and the command exits non-zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Value
   * - ``logic.failures``
     - ``logic_bench`` (at most 0)
     - 0
   * - ``logic.unknown_outputs``
     - ``logic_reset`` (at most 0)
     - 0
   * - ``logic.cases``
     - printed
     - 104
   * - ``logic.checks``
     - printed
     - 8304
   * - ``logic.reset_checks``
     - printed
     - 19

The values are from ``signoff sim signoff/cenmir.toml logic --corner tt`` at this revision, on the RTL
and the pixel model. No schematic or layout takes part.

Planted fault
-------------

``tests/faults/done_early.patch`` makes DONE compare the trial with 00010 instead of 00001, so DONE is
high in the fifth trial's settle and compare frames alone and the last trial runs with the half-LSB cell
on. The ``faults`` check applies it to a copy and expects row ``logic_bench`` to fail. The bench reported
1281 failures on that copy (``python3 -m cenmir.logic`` on a patched clone).
