CENMIR pixel front end
======================

CENMIR is a current-mirroring-integration pixel front end for a burst image sensor that records at
20 Mfps. It is built on IHP SG13G2 with the 3.3 V thick-oxide devices, and its trim logic uses the
kit's 1.2 V standard cells. The photocurrent, plus an injected bias current, is copied by a cascoded PMOS
mirror into integration branches of 10, 50 and 100 fF, so one exposure gives three conversion gains
(single-shot HDR). Each branch withdraws the bias current again through a matched NMOS mirror. The 10 fF
branch carries a 5-bit current trim DAC and a half-LSB cell, which a successive-approximation search
sets over ten dark frames with an in-pixel StrongARM comparator. While the reset is asserted, a clamp
holds the mirror gate (GP) and the photodiode node (PD) at local replicas of their dark levels, so a
frame bright enough to use the HDR branches leaves no charge for the next one.

Every figure below names the run that made it and its view:

* cells extracted: the sign-off run of ``make test`` (``signoff run signoff/cenmir.toml``) in a clean
  clone at revision 65119bd, which simulates signoff's Magic extraction (capacitance only) of every
  drawn cell (for the follower, Magic's netlist with the isolbox that the kit's KLayout deck finds), with
  the estimated wire loads between cells, and the plots drawn by ``doc/plots.py`` from that run's
  folders, named in each caption;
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
     - reset level of every branch and input of the reference follower, driven through at most 200 ohm
       per pixel (the benches' source); after a saturating frame each pixel returns its branches' charge
       into VRST during the reset, so a line shared by pixels that reset together needs a driver that
       much stiffer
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

A frame lasts 50 ns at the specification's 20 Mfps. Every bench reads these times from
``benches/timing.spice``, which also holds the other frame-rate modes (below).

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
     - 47.0 ns, in trim frames only
     - 1.9 ns
     - 0.2 ns
     - the comparator decides, integration has run for 44 ns
   * - FCLK
     - 51.0 ns at trim_sar's registers, 1 ns into the next frame
     - 2.1 ns
     - 0.1 ns
     - trim_sar takes the decision of the frame that ended and applies the next code

STROBE is held low in imaging frames, so the comparator draws only leakage and kicks neither output.
In a trim frame the comparator's regeneration lifts OUTR by 0.32 V at tt and 0.37 V at ff_hot within
1.2 ns of STROBE, and OUT10 with it (waveform of the ``frames`` bench, which strobes every frame), so an output is
always sampled before STROBE rises. The routed trim_sar's clock tree takes about 0.35 ns at the slow
corner, so the column drives the FCLK pin that much ahead of 51.0 ns.

Frame-rate modes
~~~~~~~~~~~~~~~~

The source pixel's frame rate is set by IBIAS. Since the trim LSB is a fixed share of IBIAS and the
untrimmed spread a fixed share of the mirror current, keeping IBIAS times the integration time about
constant keeps the conversion gain, the spread and the LSB in volts where they are. Each mode keeps
STROBE 3 ns before the frame ends and FCLK 1 ns into the next frame. The benches scale their
photocurrents so that each frame takes the charge it takes at 20 Mfps.

.. list-table::
   :header-rows: 1

   * - Mode
     - Frame
     - RST width
     - STROBE
     - FCLK
     - IBIAS
   * - 10 Mfps
     - 100 ns
     - 6 ns
     - 97 ns
     - 101 ns
     - 2.5 uA
   * - 20 Mfps
     - 50 ns
     - 3 ns
     - 47 ns
     - 51 ns
     - 6 uA
   * - 50 Mfps
     - 20 ns
     - 4 ns
     - 17 ns
     - 21 ns
     - 15 uA

IBIAS of each mode was chosen from lag and noise runs at tt (design notes). The 50 Mfps reset is 4 ns,
chosen from lag runs with the earlier reset clamp, which needed about 3 ns to restore GP and PD after a
bright frame. A code trimmed in one mode
does not serve another, because the systematic dark offset moves with the mode (about 4 LSB between
20 and 50 Mfps) and the mirrors' current mismatch grows as IBIAS falls, so each mode is trimmed in that
mode.

Normal operation
----------------

RST pulls each integration node to VRST for 3 ns, and the clamp holds GP and PD at their dark levels.
When RST falls, each branch integrates the mirror's copy of the photocurrent. The subtraction mirror and
the trim code take back the injected bias current, so a dark branch stays near VRST. The 10 fF branch
gives the highest gain. The 50 and 100 fF branches each copy a quarter of the current into five and ten
times the capacitance, so they reach their swing at about 16 and 32 times the light that fills the
10 fF branch (model, below).

.. figure:: plots/frames.png

   Six frames at tt, light in frames 2 and 4 (``frames`` bench, cells extracted, clean-clone run at 65119bd).

.. figure:: plots/swing.png

   OUT10 less OUTR over a ramp of light at the three corners (``swing`` bench, cells extracted,
   clean-clone run at 65119bd).

.. figure:: plots/hdr_curve.png

   The three branches' outputs against the photocurrent, from the model at tt (``make records``).

.. figure:: plots/lag.png

   A bright frame (30 uA on its second half) and the dark frame after it, at tt (``lag`` bench, cells
   extracted, clean-clone run at 65119bd).

Trim
----

Raw mismatch leaves about 250 mV rms of dark offset at OUT10, mostly from M10a against M9 and M6a against
M2. A rising TRIM starts a search at the next FCLK edge with the code at 10000. Each trial, one bit from
the top down, takes two dark frames. The code set at an FCLK edge settles through the rest of that
frame (the settle frame), whose decision trim_sar ignores, and the decision of the next frame (the
compare frame) keeps the bit while DECISION is high (OUT10 above OUTR, so the code sinks too little).
A search is ten frames. After the fifth compare frame DONE goes high from the eleventh frame on and
switches on the half-LSB cell, which moves the final error from between 0 and 1 LSB on one side to
within half an LSB either way. The code is held until the next rising TRIM. One LSB is IBIAS/250
(24 nA), about 58 mV at OUT10 at tt.

.. figure:: plots/trim_search.png

   A search with 5 LSB of dark current and no mismatch at tt (``trim_corner`` bench, cells extracted,
   clean-clone run at 65119bd).

.. figure:: plots/trim_residual.png

   Dark residual at OUT10 before and after trim over 40 mismatch samples at tt (``trim`` bench, cells
   extracted, clean-clone run at 65119bd).

.. figure:: plots/fpn_map.png

   Dark maps of a 32 x 32 array before and after each pixel's own search, from the model's mismatch
   parameters at tt (``make records``).

Electrical characteristics
--------------------------

Rows of the specification with every cell extracted (``signoff run signoff/cenmir.toml`` in the
clean-clone run at revision 65119bd). Mismatch rows use 40 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Light signal at OUT10, smaller of frames 2 and 4 less dark frame 1
     - at least 0.8 V
     - 1.544 V
     - 1.418 V
     - 1.607 V
   * - Conversion gain of the 10 fF branch at its node
     - at least 7 uV/e-
     - 9.52
     - 8.93
     - 10.06
   * - Conversion gain at OUT10 (printed)
     -
     - 8.97
     - 8.44
     - 9.38
   * - Linear output swing at OUT10
     - at least 1.0 V
     - 1.625 V
     - 1.364 V
     - 1.801 V
   * - Lag after a saturating frame, worse of 2 uA and 30 uA
     - at most 1 %
     - 0.57 %
     - 0.51 %
     - 0.65 %
   * - The same for a pixel trimmed by a dark search, 20 ps step, at slow silicon, 3.0 V, 85 C and wcs
       passives (``lag_trimmed``, project's row)
     - at most 1 %
     -
     - 0.12 % at 85 C
     -
   * - OUT50 less OUTR in a frame that fills the 50 fF branch
     - at least 0.8 V
     - 1.505 V
     - 1.368 V
     - 1.624 V
   * - OUT100 less OUTR near the top of the 100 fF branch
     - at least 0.8 V
     - 1.389 V
     - 1.238 V
     - 1.527 V
   * - Dark residual after trim, mean square
     - at most 900 mV2
     - 313 mV2 (17.7 mV rms)
     -
     -
   * - Dark residual before trim (printed)
     -
     - 60450 mV2 (246 mV rms)
     -
     -
   * - PRNU of the 10 fF branch
     - at most 2 %
     - 0.92 %
     -
     -
   * - Input-referred noise, estimate from .noise
     - at most 1500 e- rms
     - 1272 e- rms
     -
     -
   * - Power of the pixel with followers and comparator, strobed every frame
     - at most 300 uW
     - 246 uW
     -
     -
   * - Power in an imaging frame lit by 1.55 uA on its second half, STROBE held low (printed)
     -
     - 208 uW
     - 176 uW
     - 237 uW
   * - Dark residual at 85 C after a trim at 27 C (stretch)
     - at most 2500 mV2
     - 928 mV2
     -
     -
   * - Model against the transistors, 10 fF conversion gain
     - at most 5 %
     - 0.70 %
     - 0.48 %
     - 1.30 %

The lag row holds after frames of up to 30 uA on the second half of a frame, near the top of OUT100's
range. Brighter frames can leave more lag than the row allows. In the ``lag`` bench at the mid code
(``signoff sim signoff/cenmir.toml lag --at ibright=...`` at revision 0046930, cells extracted), 40 and
50 uA leave at most 0.66 % at every corner, 60 uA leaves 1.23 % at ss_cold, and 80 uA leaves 2.6, 4.4 and
1.6 % at tt, ss_cold and ff_hot. After 40 uA the trimmed pixel at slow silicon, 3.0 V and 85 C reads
0.59 % (``lag_trimmed``). The reset clamp's replicas carry 24 IBIAS (GP) and 9 IBIAS (PD) while RST is
high, so GP and PD return to their dark levels within the 3 ns reset at that corner too. What the
``lag`` bench reads is then mostly VBNC, which a bright frame moves through the branch cascodes and the
bias cell restores over the next frame (design notes).

Each output follower's transistor sits in the kit's isolbox with its body on its source, so its gain is
0.974 at every corner and moves by about 0.3 % over the branch node's span. With its body at VSS the gain
rose from 0.82 to 0.86 over the ramp, which bent OUT10's transfer enough to cut the linear swing at ff_hot
to 0.647 V once every cell was drawn.

The trim search of every corner, with 5 LSB of dark current at PD and no mismatch (``trim_corner``
bench, cells extracted), ends at the code that the null calls for, and its decision and code paths close
inside the frame:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Final code
     - 19 to 23
     - 21
     - 20
     - 21
   * - Dark residual after the search
     - at most 1 LSB
     - 0.52 LSB
     - 0.15 LSB
     - 0.01 LSB
   * - Decision path slack (DECISION settled before FCLK, less setup and 0.2 ns)
     - at least 0
     - 2.35 ns
     - 1.99 ns
     - 2.32 ns
   * - Code path slack (BIT lines and 0.65 ns of DAC settling, 1 ns before the compare frame's reset ends)
     - at least 0
     - 48.99 ns
     - 48.68 ns
     - 49.02 ns

The frame-rate modes run the same rows at their own frame timing and IBIAS (tt, ss_cold and ff_hot
in each cell, figures in bold missed and on the pending list):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - 10 Mfps
     - 50 Mfps
   * - Function
     - at least 0.8 V
     - 1.723, 1.571, 1.833 V
     - 0.848, 0.813, 0.835 V
   * - Conversion gain at N10
     - at least 7 uV/e-
     - 9.66, 9.05, 10.31
     - 8.32, 7.89, 8.55
   * - Linear swing
     - at least 1.0 V
     - 1.639, 1.447, 1.830 V
     - **0.156**, **0.047**, 1.433 V
   * - Lag, worse of 2 uA and 30 uA scaled to the frame
     - at most 1 %
     - 0.28, 0.29, 0.29 %
     - 0.30, 0.35, 0.26 %
   * - Noise estimate at tt
     - at most 1500 e- rms
     - 1420 e- rms
     - 891 e- rms
   * - Power at tt, strobed every frame
     - at most 300 uW
     - 138 uW
     - **854 uW**
   * - Power at tt in an imaging frame lit on its second half, STROBE held low (printed)
     -
     - 120 uW
     - 746 uW
   * - Trim search residual
     - at most 1 LSB
     - 0.41, 0.41, 0.48 LSB
     - 0.33, 0.52, 0.08 LSB
   * - Residual of a code trimmed at 20 Mfps, 40 samples (printed)
     -
     - 152 mV rms
     - 64 mV rms

Other figures printed by the same run: the mid-code dark offset at OUT10 before trim is +29.4, +17.2
and +60.7 mV at tt, ss_cold and ff_hot in the ``frames`` bench's first frame after the operating point,
and +32.3, +11.4 and +70.1 mV (0.56, 0.21 and 1.16 LSB) in the next dark frame, the ``lag`` bench's
reference (raised at ff_hot by the body-tied followers' release, see the design notes). The lag of OUT50
and OUT100 after 30 uA stays below 0.02 %, and a dark pixel on the same bias lines as a pixel under 30 uA
moves by 5.2 to 8.4 mV in the following frame. A steady VDD offset moves the dark OUT10 less OUTR by
-0.173, -0.159 and -0.141 V/V, and a VDD step during integration by 1.48 to 1.57 V/V in that frame and
-0.17 to -0.27 V/V in the next (``supply`` bench). The bias cell, which a column shares, draws 39 to 47 uW with IBIAS included.

Crossings and mismatch
----------------------

The specification's ranges allow crossings of process, supply, temperature and passives beyond the three
corners. Six of them were run once, outside CI, with every cell extracted: ff_hot_low, sf_hot_low and
ss_hot_low (3.0 V and 85 C), ss_cold_high and ss_cold_bcs (0 C), and ff_hot_wcs (3.6 V and 85 C).
``make crossings`` ran every block bench and the ``frames``, ``gain``, ``swing``, ``lag``, ``hdr`` and
``lag_trimmed`` benches there. In that run, at revision 0046930, every locked row that those benches print
held at every crossing, and so did the ``lag_trimmed_hot_low`` row. The lowest figures were a function
signal of 1.364 V and an OUT100 signal of 1.165 V (both ss_hot_low) and a linear swing of 1.209 V
(ff_hot_low), the highest lag 0.64 % (ff_hot_low) and the trimmed lag 0.48 % (ss_cold_high). The
crossings record keeps the whole table. The other crossings that the ranges allow, among them fast
silicon at 3.6 V and 0 C and typical silicon at the ends of both ranges, were not run, nor were the trim
search with a planted dark current, the frame-rate modes (but for the 50 Mfps function at three
crossings, in the limits not met) and the mismatch runs.

.. list-table::
   :header-rows: 1

   * - Mismatch run
     - Samples
     - Result
   * - ``trim`` bench, the whole pixel with the search through d_cosim
     - 40 at tt
     - residual 17.7 mV rms after trim from 246 mV rms, no sample at code 00000 or 11111
   * - ``comparator`` bench
     - 10 at tt
     - input offset 6.6 mV sigma (stretch budget 5 mV)
   * - ``mirror`` bench
     - 10 at tt
     - M10a against M9 1.22 % sigma, M6a against M2 0.76 % sigma
   * - ``dac`` bench
     - 10 at tt
     - worst DNL 0.16 LSB (mean 0.11 LSB)
   * - ``model`` and ``comparator`` benches (``make records``)
     - 20 at tt
     - M10a's current 1.86 %, M6a's 0.95 %, the LSB 2.21 %, GP's release 3.6 mV and the comparator
       6.4 mV sigma

Model
-----

The model (``cenmir/model.py``) describes the 10 fF branch by equations whose parameters come from block
runs at the same corner. The ``model`` bench runs the blocks, fits the parameters, predicts the 10 fF
conversion gain for the ``gain`` bench's charge (0.5 uA for 32 ns, 7.25 ns after the reset ends), and runs
that case on the whole pixel itself.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - Conversion gain at N10
     - q Ain Am / C10, times the share that has passed the PD and GP poles by STROBE and the share that
       N10 still holds against its output conductance
   * - Dark offset current
     - IBIAS (source ratio (1 + dsource) - sink ratio (1 + dsink)) - (code + DONE/2) LSB (1 + dlsb)
   * - Dark signal at OUT10
     - follower gain (offset current window + release charge) / C10, less N10's leak
   * - Release charge
     - -Am (CGP dVGP + Ain CPD dVPD), the clamp's levels less the settled dark levels
   * - Lag
     - the release equation applied to what a saturating frame leaves on GP and PD at the end of the
       reset, over the swing at OUT10
   * - Noise
     - the window integral of N10's current noise, kT C10 at N10's reset, kT (CPD + CGP) at the clamp's
       release and the follower's own noise, input-referred

.. list-table::
   :header-rows: 1

   * - Parameter (``model`` bench)
     - tt
     - ss_cold
     - ff_hot
   * - Photocurrent share reaching M9, Ain
     - 1.0000
     - 1.0000
     - 0.9999
   * - M10a over M9 signal gain, Am
     - 1.0024
     - 1.0019
     - 1.0028
   * - M10a's dark current over IBIAS
     - 0.9811
     - 0.9849
     - 0.9733
   * - M6a's current over IBIAS, code 0
     - 0.9189
     - 0.9231
     - 0.9098
   * - LSB (nA)
     - 24.46
     - 24.46
     - 24.37
   * - N10 capacitance C10 (fF)
     - 16.48
     - 17.83
     - 15.30
   * - Follower gain
     - 0.9654
     - 0.9667
     - 0.9617
   * - PD pole (ns)
     - 1.11
     - 1.05
     - 1.26
   * - GP pole (ns)
     - 1.61
     - 1.54
     - 1.80
   * - GP at the clamp's release less settled (mV)
     - -53.8
     - -46.1
     - -59.1
   * - PD at the clamp's release less settled (mV)
     - 3.3
     - 6.0
     - -0.2
   * - Conversion gain, model (uV/e-)
     - 9.59
     - 8.89
     - 10.19
   * - Conversion gain, transistors (uV/e-)
     - 9.52
     - 8.93
     - 10.06
   * - Model error
     - 0.70 %
     - 0.48 %
     - 1.30 %
   * - LSB at OUT10 (mV)
     - 62.5
     - 57.9
     - 66.1
   * - Dark offset at OUT10, mid code (mV)
     - +108.0
     - +40.9
     - +197.9
   * - Lag after a saturating frame
     - 0.07 %
     - 0.02 %
     - 0.03 %
   * - Input-referred noise (e- rms)
     - 1244
     - 1205
     - 1302
   * - Photocurrent that fills OUT50 (uA)
     - 12.3
     - 11.8
     - 12.7
   * - Photocurrent that fills OUT100 (uA)
     - 25.6
     - 24.7
     - 26.0

The model's parameters above are from the same clean-clone run. Its longer records were not run again
after the followers' bodies were tied to their outputs, nor after the reset clamp and the trim DAC's
steering were changed. They come from ``make records`` at tt, at revision 35a2439 with the followers'
bodies at VSS, the earlier clamp and DAC drawing, and every cell extracted: 20 mismatch
samples of the ``model`` and ``comparator`` benches give the spreads above, and a 32 x 32 array drawn
from them reads 269 mV rms of dark offset at the mid code and 16.7 mV rms after each pixel's own search
(one code at a rail), against 209 and 17.5 mV rms in the ``trim`` bench's 40 transistor samples. The HDR
curve reaches the swing of OUT10, OUT50 and OUT100 at 0.79, 12.5 and 26.0 uA of photocurrent, and the
10 fF branch's noise of 1243 e- rms over the 44 ns window is 4.5 nA, so the three branches span 75 dB.
The model's mid-code dark offset (+108 mV at tt) is higher than the ``frames`` bench's +29 mV with the
drawn cells. The cause was not looked into. The model is compared with the transistors on the conversion
gain alone.

Trim logic
----------

``trim_sar`` is a 5-bit successive-approximation register in SystemVerilog (``rtl/trim_sar.sv``). One
flop (``compare``) tells each trial's settle frame from its compare frame, so a search takes ten FCLK
edges after the one that starts it. Its self-checking bench runs the RTL in Icarus against the model's
comparator for 104 cases (every null from code 0 to 31 placed mid-step, 64 random nulls, 8 beyond the
rails, offsets within 3 sigma and the pixel's temporal noise at each decision) and makes 8304 checks,
among them that the code holds at every settle edge, that only the compare frames decide, and that the
half-LSB cell follows DONE. The trim logic bench record describes it. The reset test drives every input
unknown, asserts RST_N and counts unknown outputs over 19 checks.

The flow script (``flow/run.py``) takes trim_sar through the stock OpenROAD flow for ihp-sg13g2 at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, with a 5 % derate and the 50 ns frame as the clock
period, on a 100 um square die. The code outputs are a two-cycle path: the code that an edge sets is due
1 ns before the next frame's reset ends, 51 ns after the edge, less level_up's 2 ns budget and the DAC's
0.65 ns. The routed netlist is simulated against the RTL for 4000 random cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Failures of the logic bench (RTL)
     - 0
     - 0 of 8304 checks
   * - Unknown outputs after reset (RTL, Icarus)
     - 0
     - 0 of 19 checks
   * - Routing and antenna violations (routed)
     - 0
     - 0 (routing 0, antenna 0)
   * - Worst setup slack, slow and fast, 5 % derate (routed)
     - at least 0
     - 1.795 ns at slow, 2.338 ns at fast, on the decision path
   * - Worst hold slack, slow and fast, 5 % derate (routed)
     - at least 0
     - 0.436 ns at slow, 0.179 ns at fast

The setup slack is that of the decision path, DECISION at 47.25 ns after the edge at ss_cold against the
next edge at 50 ns. The code outputs keep about 48 ns. Each output is loaded with one level_up input
(about 11 fF) and buffered by the flow as usual.

Limits not met
--------------

Every row of the specification holds at 20 Mfps with every cell drawn and extracted, and the lag row
holds at the crossing of slow silicon, 3.0 V and 85 C with a trimmed code. The rows missed at
50 Mfps, the follower's LVS, which signoff can't read (its isolbox), the stretch budgets of the blocks
that are still missed, and the parts not built are listed in ``signoff/pending`` with their best
figures:

* at 50 Mfps, the linear swing at tt and ss_cold (0.156 and 0.047 V against 1.0 V, 1.250 V at tt with
  the reset clamp's schematic) and the power at tt (854 uW against 300 uW), and outside CI the function
  at three crossings;
* the follower's LVS, which signoff can't read (tool), with the kit deck's run in its place;
* the mid-code dark offset at ff_hot (1.16 LSB against 1 LSB in a dark frame after the first) and the
  branch's release pedestal at ff_hot (34.5 mV against 30 mV), both raised by the body-tied followers'
  release;
* the mirror pole and gate-node budgets, which the reset clamp replaced as the cure for lag;
* M6a against M2 mismatch, 0.76 % sigma against 0.7 %;
* the comparator's offset (6.6 mV sigma against 5 mV), decision time at ss_cold (1.18 ns against 1 ns)
  and power when strobed every frame (45 to 74 uW against 20 uW);
* the trim DAC's mean current over the compare frame after its first full-scale step, 0.13 and
  0.24 LSB at tt and ss_cold against 0.1 LSB;
* the pixel's device area, 1874 um2 against 1500 um2, the four isolboxes included;
* the readout toward a column ADC, which is not built.

Layout
------

Every leaf cell is drawn by a KLayout script of its own in ``layout/`` from its netlist with the kit's
PCells (``make layout``), and has no DRC error in the kit's KLayout deck (density rules left to the level
above) and matches its schematic in signoff's LVS, except the follower. signoff's LVS can't read the
follower's isolbox, and the kit's KLayout deck (``make lvs-follower``) matches its devices and nets but for
the isolbox's tub, which that deck leaves on a net of its own. The follower is simulated from Magic's
netlist with the isolbox that the deck finds. Each cell's own configuration in ``signoff/`` holds one row
on that cell alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
     - Own row
     - tt, ss_cold, ff_hot
   * - mirror_core
     - 46.2 x 32.8
     - M9/M10A and M2/M6A in common centroid, dummies
     - M6A's excess over M10A, -3 to 45 nA
     - 20.9, 22.3, 19.5 nA
   * - input_stage, reset_clamp
     - 31.0 x 55.6, 31.6 x 46.7
     - MGR and MPR drawn in the form of M9 and MCG
     - GP clamped less its dark level, -69 to -29 mV
     - -52.4, -44.7, -57.2 mV
   * - branch_10f
     - 9.5 x 12.0
     - N shared by the drains of M8 and M5, MIM beside a short N bar
     - node capacitance, at most 21 fF
     - 16.1, 17.2, 15.0 fF
   * - branch_50f, branch_100f
     - 11.9 x 10.5, 14.3 x 11.0
     - as their schematics
     - node capacitance, at most 89 and 156 fF
     - 55.5, 60.6, 50.5 fF and 106.5, 116.9, 96.4 fF
   * - follower
     - 12.1 x 8.5
     - one cell for OUT10, OUT50, OUT100 and OUTR, M1 alone in its isolbox
     - gain at least 0.95, its spread to 2.6 V at most 1 %
     - 0.974, 0.974, 0.974 and 0.27, 0.29, 0.30 %
   * - trim_dac
     - 68.8 x 59.1
     - unit fingers in one row, each bit's centroid at the centre, dummies, bits 1 to 4 in two groups
       each with its switch pair over the group
     - DNL over 10 mismatch samples at tt, at most 0.5 LSB
     - 0.27 LSB
   * - strongarm
     - 24.0 x 38.1
     - input pair and latch halves in ABBA with mirror-image wiring
     - wrong decisions of 9 at 5 mV, 0
     - 0, 0, 0
   * - level_up, level_down
     - 10.1 x 11.7, 4.7 x 9.2
     - as their schematics
     - delay at most 2 ns and 2.5 ns, 0 to 85 C
     - 0.88, 1.21, 0.69 ns and 0.22, 0.41, 0.15 ns
   * - bias
     - 43.2 x 37.3
     - as its schematic
     - unit current 5.7 to 6.3 uA
     - 5.96, 5.96, 5.97 uA

.. figure:: drawn_cells.png

   The drawn cells side by side, from the left: mirror_core, input_stage, reset_clamp, branch_10f,
   branch_50f, branch_100f, trim_dac, follower, strongarm, level_up, level_down and bias
   (``make picture``).

The pixel's device area, summed from the netlists with the column's bias cell apart and the four
isolboxes' outlines included, is 1874 um2 (``area`` bench) against a stretch row of 1500 um2. The drawn
cells' bounding boxes, each counted as often as the pixel holds it, sum to 11263 um2, the starting
figure for the pixel's floorplan, which is the step after this one. The trim DAC (4068 um2), the input
stage with its 2 pF VCG capacitor (1727 um2) and the
mirror core (1518 um2) take most of it.
