CENMIR pixel front end
======================

CENMIR is a current-mirroring-integration pixel front end for a burst image sensor that records at
20 Mfps. It is built on IHP SG13G2 with the 3.3 V thick-oxide devices, and its trim logic uses the
kit's 1.2 V standard cells. The photocurrent, plus an injected bias current, is copied by a cascoded PMOS
mirror into integration branches of 10, 50 and 100 fF, so one exposure gives three conversion gains
(single-shot HDR). Each branch withdraws the bias current again through a matched NMOS mirror. The 10 fF
branch carries a 5-bit current trim DAC and a half-LSB cell, which a successive-approximation search
sets over five dark frames with an in-pixel StrongARM comparator. While the reset is asserted, a clamp
holds the mirror gate (GP) and the photodiode node (PD) at local replicas of their dark levels, so a
frame bright enough to use the HDR branches leaves no charge for the next one.

Every figure below names the run that made it and its view:

* core extracted: the sign-off run of ``make test`` (``signoff run signoff/cenmir.toml``) at revision
  REVISION, which simulates the Magic extraction of the drawn mirror_core and the schematics of every
  other cell, with junction areas and estimated wire loads;
* model: the ``model`` bench of the same run, or ``make records`` where a figure says so;
* RTL or routed: the ``logic`` and ``flow`` benches of the same run.

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, passives wcs) and ff_hot (3.6 V, 85 C, passives
bcs), with VDDD at 1.2 V, 1.08 V and 1.32 V. The noise figure is an estimate from .noise, since ngspice has
no periodic noise analysis and its devices are silent in a transient.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.3 V (3.0 to 3.6 V)
     - pixel, followers, comparator and shifters
   * - VDDD
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - trim logic and the low side of the shifters
   * - VSS
     - supply
     - 0 V
     -
   * - IBIAS
     - input
     - 6 uA into the IP
     - sets bandwidth, noise, power and the trim LSB (IBIAS/250)
   * - VRST
     - input
     - 1.1 V
     - reset level of every branch and input of the reference follower
   * - PD
     - input
     - photodiode cathode
     - 150 fF photodiode junction at its operating bias
   * - RST
     - input
     - 3.3 V
     - resets the integration nodes and clamps GP and PD
   * - STROBE
     - input
     - 3.3 V
     - comparator decision
   * - OUT10, OUT50, OUT100
     - output
     - analog, 100 fF load
     - buffered branch outputs
   * - OUTR
     - output
     - analog, 100 fF load
     - buffered reset level, the dark reference
   * - DECISION
     - output
     - 1.2 V
     - high when OUT10 is above OUTR at the strobe
   * - FCLK, RST_N, TRIM
     - input to trim_sar
     - 1.2 V
     - trim clock, logic reset (low) and the start of a trim search
   * - CODE[4:0], DONE
     - trim_sar output
     - 1.2 V
     - trim code and the half-LSB cell, to the pixel's level shifters

The photodiode is not part of the IP. The benches model it as a kit junction sized to 150 fF beside a
PWL photocurrent with 1 ns edges.

Frame timing
------------

A frame lasts 50 ns. Every bench reads these times from ``benches/timing.spice``.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises at
     - Width
     - Edges
     - Function
   * - RST
     - 0 ns
     - 3 ns
     - 0.2 ns
     - resets N10, N50 and N100 to VRST and clamps GP and PD
   * - STROBE
     - 47.0 ns
     - 1.9 ns
     - 0.2 ns
     - the comparator decides, integration has run for 44 ns
   * - FCLK
     - 49.0 ns at trim_sar's registers
     - 2.1 ns
     - 0.1 ns
     - trim_sar takes DECISION and applies the next code

The outputs must be read before STROBE rises. The comparator's regeneration lifts OUT10 and OUTR
together by about 0.45 V within 1.2 ns of STROBE (``frames`` bench, tt, in every frame), and the next
reset follows at 50 ns. The routed trim_sar's clock tree takes about 0.35 ns at the slow corner, so the
column drives the FCLK pin that much ahead of 49.0 ns.

Normal operation
----------------

RST pulls each integration node to VRST for 3 ns, and the clamp holds GP and PD at their dark levels. When
RST falls, each branch integrates the mirror's copy of the photocurrent less nothing in the dark (the
subtraction mirror and the trim code take back the injected bias current). The 10 fF branch gives the
highest gain, and the 50 and 100 fF branches each copy a quarter of the current into five and ten times
the capacitance, so they reach their swing at 15 and 30 times the light (model, below).

.. figure:: plots/frames.png

   Six frames at tt, light in frames 2 and 4 (``frames`` bench, core extracted, ``make plots``).

.. figure:: plots/swing.png

   OUT10 less OUTR over a ramp of light at the three corners (``swing`` bench, core extracted,
   ``make plots``).

.. figure:: plots/hdr_curve.png

   The three branches' outputs against the photocurrent, from the model at tt (``make records``).

.. figure:: plots/lag.png

   A bright frame (30 uA on its second half) and the dark frame after it, at tt (``lag`` bench, core
   extracted, ``make plots``).

Trim
----

Raw mismatch leaves about 200 mV rms of dark offset at OUT10, mostly from M10a against M9 and M6a against
M2. A rising TRIM starts a search at the next FCLK edge with the code at 10000. Each of the next five
frames is a dark frame at a trial code, one bit from the top down, and the bit is kept while DECISION is
high (OUT10 above OUTR, so the code sinks too little). After the fifth trial DONE goes high and switches
on the half-LSB cell, which moves the final error from between 0 and 1 LSB on one side to within half an
LSB either way. The code is held until the next rising TRIM. One LSB is IBIAS/250 (24 nA), about 50 mV at
OUT10.

.. figure:: plots/trim_search.png

   A search with 5 LSB of dark current and no mismatch at tt (``trim_corner`` bench, core extracted,
   ``make plots``).

.. figure:: plots/trim_residual.png

   Dark residual at OUT10 before and after trim over 40 mismatch samples at tt (``trim`` bench, core
   extracted, ``make plots``).

.. figure:: plots/fpn_map.png

   Dark maps of a 32 x 32 array before and after each pixel's own search, from the model's mismatch
   parameters at tt (``make records``).

RESULTS

Layout
------

mirror_core, the matched PMOS and NMOS mirrors, is drawn in a common-centroid layout with dummies
(``make layout``). It measures 46.2 um by 32.8 um and has no DRC error in the kit's KLayout deck
(density rules left to the level above), and it matches its schematic in signoff's LVS
(``signoff run signoff/mirror_core.toml``, which ends in SIGNOFF PASS).

.. figure:: mirror_core_layout.png

   The drawn mirror_core (``make picture``).

The other cells are schematics. The pixel's device area, summed from the netlists with the extracted
core and the column's bias cell apart, is 1648 um2 (``area`` bench) against a stretch row of 1500 um2.
