Design notes
============

Each entry is a failure met while building the first cut, with its cause and its fix. Figures are from
``signoff sim`` runs on the schematic at the corner named, unless an entry says otherwise.

Operating point
---------------

IBIAS was chosen from pixel runs of the ``lag``, ``noise`` and ``swing`` benches with IBIAS set to 8, 10
and 12 uA (``signoff sim signoff/cenmir.toml BENCH --corner C --at ibias=8e-6,10e-6,12e-6``, schematic,
with the VCG capacitor and the settled lag bench described below). The trim DAC and the follower sinks
track IBIAS, so the LSB moved with it.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - Lag tt / ss_cold / ff_hot (%)
     - Noise estimate at tt (e- rms)
     - Linear swing at tt (V)
   * - 8
     - 0.43 / 0.52 / 0.32
     - 1493
     - 1.34
   * - 10
     - 0.37 / 0.48 / 0.16
     - 1593
     - 1.25
   * - 12
     - 0.39 / 0.48 / 0.07
     - 1679
     - 1.16

Once VCG is decoupled, lag depends little on IBIAS, while the noise grows with it and the swing shrinks,
so IBIAS is 8 uA, the low end of the plan's range. At 8 uA the ``trim`` bench gives 435 mV2 over 40
samples, against 617 mV2 at 10 uA, because the LSB at OUT10 is smaller, and the linear swing at ss_cold is
1.09 V against 1.01 V. The noise then meets its row with little margin. The mirror's pole budgets, which
were set at 10 uA, are missed at 8 uA (see the pending list), and the measured lag is what the
specification holds.

The front-end block runs gave the mirror's side of the same sweep (``mirror`` and ``input`` benches at tt,
before the VCG capacitor was added).
The noise conductance of M9, M10a, M2 and M6a is taken from the model's drain noise, with the rppd
degeneration counted by hand.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - Gate-node pole (ns)
     - PD pole (ns)
     - gm of M9 (uS)
     - Noise conductance (uS)
   * - 8
     - 1.02
     - 0.79
     - 50.6
     - 200
   * - 10
     - 0.96
     - 0.67
     - 56.2
     - 227
   * - 12
     - 0.93
     - 0.59
     - 60.2
     - 252

Mirror and input stage
----------------------

Noise conductance above budget
   The hv PSP model gives a drain noise of about 4kT·gm (an effective gamma near 1), and each degenerated
   NMOS sink adds about 26 uS against 20 uS, so at 10 uA the four devices give 227 uS against the 150 uS
   that the budget assumed with a factor of 2/3. At 10 uA the ``noise`` bench estimated 1593 e- rms at tt,
   with a spectrum at the held node white at 1.66 pA/rtHz from 1 to 30 MHz (166 uS of noise conductance)
   and flicker adding about 340 e- below 1 MHz. Two changes were tried:

   #. M9, M10a at 4.2u/1.2u and the quarter devices to match (gm/Id about 4.3, same area), at 10 uA:
      1454 e- at tt, but lag rose to 1.09 % at tt and 1.18 % at ss_cold, and with ideal capacitors on
      every bias line it still read 0.8 %, so the slower gate node itself sets it. Not kept.
   #. IBIAS at 8 uA with the original mirror: 1493 e- at tt, lag at most 0.52 %. Kept (see the operating
      point above).

PMOS pair mismatch above budget
   The kit's W and L spread and mobility factor add to its 4.5 mV·um threshold mismatch, so M9 and M10a at
   5.6u/0.9u (two fingers) give 2.4 % sigma over 10 samples against 1.65 %. 1.6 times the area would meet it
   and push the gate node to about 68 fF. Open, traded against the gate-node pole.

NMOS pair mismatch above budget
   The NMOS current unit (2u/4u with 19 kOhm of rppd) gives 0.99 % for M2 against M6a against 0.7 %. Open.

Gate node at 59.5 fF instead of 45 fF
   MCG's gate-drain capacitance couples GP onto VCG, which the bench fed through 10 kOhm. With VCG held
   by a large capacitor the node reads 45.4 fF and its pole 0.73 ns at tt. Fixed in the pixel by the VCG
   capacitor below.

PD pole above budget at ff_hot
   MCG reaches 225 uS of gm and gmb against the 324 uS of I/UT at 10 uA, and a wider device adds its own
   gate capacitance. The pole was 0.75 ns at ff_hot at 10 uA, against 0.7 ns, and is 1.00 ns at 8 uA. Open.
   The lag at ff_hot is 0.32 % at 8 uA, so the pole budget does not bind there.

M2 in triode
   With VBNC at 1.6 V, S2 sat at 0.61 V because M3's Vgs with body effect is about 0.95 V. VBNC was
   raised to 1.78 V, which puts S2 near 0.9 V.

Branches, trim DAC and followers
--------------------------------

Reset error after a 2.2 V fall
   The bench's copy of M10a recovered from triode and kicked its own gate node. Buffering that gate in
   the bench gives 0.04 to 0.16 mV. In the pixel the same recovery kicks GP and is part of the lag.

Node capacitance of 22.4 fF at ss_cold
   M8, M5, the follower's gate and the wire estimate added to the cap. M5 was cut to 2u (two fingers),
   M8 to 6u and the follower to 2.5u, giving 20.7 fF at ss_cold from the ``branch`` bench.

Release pedestal of about -70 mV on the 50 and 100 fF branches
   The reset switches had been scaled with the capacitors. They are now sized for a time constant under
   0.2 ns (1u and 1.5u), and the pedestal is about -30 mV.

DAC cells could not copy VBN directly
   Matching the current unit's 0.19 V degeneration drop at 40 nA would need 4.75 MOhm of rppd a cell. A
   copy of IBIAS/10 made of ten units in series feeds a local 25-unit mirror through a 1:1 PMOS mirror.

Switching a bit off dumped charge onto the DAC gate node
   That node is about 5 pF and recovers over microseconds. Each bit now steers its current either to S or
   to VDD, so every sink stays saturated.

Bias, shifters and comparator
-----------------------------

VBNC sagged at ff_hot
   A two-diode stack gave 1.47 V and left S2 below the unit sink's saturation voltage. A narrower bottom
   diode and a cascode replica put S2 at 0.77 to 0.88 V over the corners.

M9 out of headroom
   VBPC at VDD - 1.25 V left M9 0.23 V of Vsd against 0.30 V of saturation voltage, because M7 needs about
   1.03 V of Vsg. The PMOS diode of the bias cell went to 1u/4u, and VBPC sits 1.5 V below VDD.

Comparator slow at ss_cold
   The first cut decided in 1.16 ns. A wider skew-inverter NMOS, a wider NAND NMOS and a 10u/0.5u input
   pair give 0.98 ns. Larger NAND pull-ups made it slower.

Comparator offset over mismatch
   At 0.3 V common mode the PMOS pair runs with about 1.9 V of overdrive, so it has almost no gain ahead of
   the latch, whose mismatch dominates. The ``comparator`` bench, which drives the cell through two real
   followers and steps the input by 1 mV a strobe, reads 28.6 mV sigma over 10 samples at tt for the
   first cut.

Comparator redesign too slow for FCLK
   A limited tail with a boost tail, switched on by a dynamic gate that senses the end of integration,
   brought the bench's offset sigma to about 10 mV, but its decision took 0.92 ns at tt and drew 51 uW. In
   the ``trim`` bench the level_down output crossed VDDD/2 at 1.17 ns after STROBE, after FCLK, so the
   search used the previous frame's decision and the dark residual rose to 42365 mV2 over 40 samples.
   The first cut was restored. With it a falling decision reaches the level_down output 0.98 ns after
   STROBE at tt, so the comparator and level_down together are the binding path of the trim timing.

Comparator output latch drained its own latch node
   A first output stage cleared Q through an NMOS with its gate on XP and its source on XN. With Q already
   low it conducted backwards and drained XN, so every decision went the same way. The detectors now
   drive precharged nodes that start above XN or below XP, so they can't conduct backwards.

Comparator offset from unequal detector loads
   Two detectors with their gates on XN and sources on XP loaded the latch nodes unequally, which gave a
   systematic offset above 12 mV. Four mirrored detectors load XP and XN equally.

Comparator input pair at gm/Id near 1
   With the tail a full-VDD switch, the pair's current-factor mismatch times Vov/2 dominated the offset.
   The pair went to 16u/0.5u, the tail is limited to 3u/0.4u, and a boost tail of 8u/0.4u turns on about
   100 ps later through two inverters from the inverted strobe. The bench reads 11.7 mV sigma over 10
   samples at tt, against 28.6 mV for the first cut, and the ``trim`` bench 617 mV2 over 40 samples with a
   signed mean of +2.2 mV.

Slow falling decision
   The level_down switches only when Q falls below about 0.4 V, and the NAND latch cleared Q in two stages
   behind an inverter. Q is now cleared in one stage by an NMOS driven from the RESET detector node. The
   falling decision still reaches the level_down output 0.90 ns after STROBE at tt and 1.25 ns at
   ss_cold, against FCLK at 1 ns. Open, with the comparator's 49 uW at tt against 20 uW.

Pixel
-----

Lag of 4 % after a light frame
   The ``frames`` bench showed OUT10 53 mV higher in the frame after each light frame. The reset kicks GP,
   MCG's gate-drain capacitance carries the kick onto VCG, which the bias cell holds through a high
   impedance, and PD follows VCG, so the photodiode's 150 fF pushes its charge through the mirror. A 1 pF
   cap_cmim from VCG to VSS in ``input_stage`` seemed to bring the error to 0.5 %, but see the next entry.

Lag measured against an unsettled dark frame
   The first ``lag`` bench took its dark reference from frame 1, which sits 14 mV above a settled dark
   frame, and so read 0.13 % at tt. Against a settled dark frame the lag was 1.05 % at tt and 1.04 % at
   ss_cold. The bench now runs a settling frame first. Runs with ideal capacitors on each bias line in
   turn showed that only VCG and VBPC matter, and VCG most. The 1 pF capacitor was replaced by a 3 pF
   thick-oxide gate capacitor (80u/8u in eight fingers) from VCG to VSS in ``input_stage``, which gives
   0.37 % at tt, 0.48 % at ss_cold and 0.15 % at ff_hot. Each pixel carries its own, because every pixel
   of a column resets at once.

Linear swing read as 18 mV
   A single ramp started at the reset release included the follower's recovery from its 90 uA reset sink
   and the bias lines' settling, so no span stayed within 1 % of its endpoint line. The ``swing`` bench now
   steps the light by 40 nA a frame over twenty frames and takes each frame's signal at the strobe less
   the dark frame, so the settling common to every frame cancels.

First frame after the operating point
   The first frame after the DC solution reads 12 to 14 mV above a settled dark frame, because the first
   reset kicks the bias lines from their DC values. The ``swing`` bench runs a settling dark frame first.

Slow transients
   A print step of 20 ps also capped ngspice's internal step at 20 ps, and 300 ns of the pixel took 50 s.
   ``tran 50p T 0 0.5n`` takes a quarter of that and moves the frame figures by less than 0.5 mV.

Node capacitance of 1 nF in the noise bench
   The photocurrent source needs an AC magnitude for ``.noise`` to refer the noise to it, and the ``.ac``
   that measures the node capacitance then drove it too. Its AC magnitude is set to 0 before the ``.ac``.

Hot rerun at 27 C
   ``option temp`` given before ``reset`` was undone by the reset. The trim bench resets first, then sets
   the temperature.

Trim logic never left its reset state
   With RST_N low from time zero, Verilator saw no falling edge and CODE started at 00000. The bench pulses
   RST_N high, then low.

d_cosim pins in the wrong order
   vlnggen's vectors are listed from the top bit in the d_cosim instance, so the first test drove the clock
   into the decision bit. The instance lists decision, trim, reset and clock, then DONE and CODE[4] down to
   CODE[0].

Reset clamp and noise
---------------------

Lag of 6 % after a bright HDR frame
   With 30 uA on the second half of a frame, ending on the frame boundary, OUT10 read 6.0 % of its
   saturated swing in the next dark frame at tt (``lag`` bench, first build), against 0.43 % after the
   2 uA frame that the first lag bench used. Runs with ideal switches clamping GP and PD to their dark
   levels during RST located the memory: GP alone gave 0.54 %, PD alone 1.70 %, both 1.30 %, and both with
   ideal 100 pF on VBPC and VBNC 0.06 %. A local ``reset_clamp`` cell and MOS capacitance on each
   cascode line fixed it (see the architecture changes). The bright case stays in the ``lag`` bench, whose
   figure is the worse of the two cases.

Clamp replica as slow as the gate node
   A GP replica at M9's own length (1.2u) and about 6.5 IBIAS left 0.85 % at tt and 2.3 % at ff_hot. Its
   own pole, set by its gate capacitance and transconductance, cannot be faster than M9's, so no width
   helps. A replica of 0.45u length at the same current density per unit W/L reached 0.07 % at tt and
   0.46 % at ff_hot, and one of 0.6u length 0.69 % at ff_hot. The price is a level that differs from M9's
   by a few tens of millivolts with the corner, which spreads the mid-code dark offset (below). The 0.6u
   replica is kept, because it spreads the offset by 168 mV over the corners against 227 mV at 0.45u, and
   a 0.8u one left 0.95 % at ff_hot.

Clamp sinks kicked VBN
   The first replica sinks were copies of the degenerated current unit (12u/4u with rppd), whose drain
   jumped 2.8 V when RST switched them on. VBN rose 0.19 V during the reset and recovered over 20 ns, and
   OUT10 moved 270 mV in the first 7 ns of each frame. The sinks are now single 2u/1.3u and 1u/1.3u
   devices, and VBN moves about 20 mV.

One replica path for both nodes
   Driving the GP replica from the PD replica's drain, so that the PD replica sees the same drain voltage
   as MCG, halved the clamp current but slowed both nodes: 0.86 % at tt and 2.38 % at ff_hot. Two separate
   replica paths are kept.

Noise margin
   The noise estimate was 1493 e- rms at 8 uA. M9, M10a and the quarter devices at 1.8u long gave 1314 e-,
   but a clamp replica cannot keep up with that gate node (3.8 % lag at tt with a 1.8u replica). Doubling
   the rppd degeneration of M2 and M6a gave 1461 e- and costs 180 um2 of resistor. The mirror went to 1.2u
   and IBIAS to 6 uA, which gives 1303 e- from the mirror and 1321 e- with the clamp's kT/C on PD (201 fF)
   and GP (64 fF) added (``noise`` bench at tt).

VCG capacitor sized by the lag and swing runs
   With the clamp, the 3 pF capacitor on VCG gave 0.07, 0.20 and 0.46 % lag at tt, ss_cold and ff_hot.
   1 pF gave 0.38, 0.34 and 0.52 %, 0.5 pF 0.96 % at tt, and none 15 %. With 1 pF, though, the ``swing``
   bench at ff_hot read 0.16 V: each light step added more than the one before, from 76 to 88 mV over the
   first fourteen frames, because the PD replica couples the reset onto VCG in proportion to the light.
   An ideal 100 pF on VCG gave 1.70 V, one on VBN did not help, and 2 pF gave 1.69 V. The capacitor is
   2 pF (54u/8u), 432 um2.

Clamp release pulled N10 below the cascode's range
   After the merge with the drawn core and the earlier strobe, the ``swing`` bench at ff_hot read 0.15 V
   again. The GP replica's level sat above GP's, so at the release M10a carried less than its dark current
   and N10 fell from 1.0 to 0.83 V within 7 ns, where M5 of the 10 fF branch is in triode. The first light
   steps then read 74 mV against 86 mV later. A denser replica (11.2u in place of 16.8u at 0.6u) puts its
   level below GP's, so the release kicks N10 up, and M6a went to 1.88u to bring the dark level back. The
   swing then read 1.38, 1.07 and 1.72 V at tt, ss_cold and ff_hot.

Lag and swing at the hot, low-supply crossings
   The ``crossings`` run found lag of 1.19 % at ff_hot_low and 1.49 % at sf_hot_low, and a linear swing of
   0.30 V at sf_hot_low. Twice the GP replica (22.4u, about 12 IBIAS) brought lag to 0.64 and 0.89 %. The
   swing at sf_hot_low failed because slow NMOS put VBNC high enough that M5 left saturation with N10 near
   VRST. A bottom diode of 2.8u in place of 0.7u in the bias cell lowers VBNC by about 0.15 V, and the
   swing read 1.19 V there with the ss_cold swing unchanged.

Block benches biased at the first build's tt values
   The ``mirror``, ``input``, ``follower``, ``branch`` and ``dac`` benches took VBPC, VCG and VBNC from
   fixed sources at the bias cell's tt values for 8 uA, so they followed neither the corner nor IBIAS. Each
   now has a bias cell of its own, fed the same IBIAS. With the real VBNC the ``dac`` bench's code-step rows
   read 1.0 LSB at the end of the reset at ss_cold, which the fixed source had hidden.

Clamp levels drifted with temperature
   With the replica sinks as plain 2u/1.3u and 1u/1.3u devices on VBN, the dark level at tt fell 89 mV from
   27 to 85 C (``frames`` bench at ``--at temp=27,85``), against a rise of 26 mV with the clamp held off,
   and the stretch row of the dark residual at 85 C read 9341 mV2 over 40 samples. An undegenerated sink
   on VBN carries about 20 % less at 85 C than at 0 C, so both replicas ran below their pixel's current
   density when hot. Each sink is now a copy of the degenerated current unit at its own density (6u/1u
   with 3 um of rppd for 12 units, 1.5u/1u with 12 um for 3), still a small gate on VBN. The drift fell to
   13 mV, the mid-code offset spread over the corners from 149 to 38 mV, and the hot residual to
   626 mV2 over 10 samples. M6a went to 1.90u to centre the offset again.

Pixel area and the decoupling capacitors
   The area bench read 1750 um2 against the 1500 um2 stretch row, of which input_stage's MOS capacitors
   were 632 um2. With 0.25 pF in place of 0.5 pF on VBPC and VBNC, lag at sf_hot_low was 0.58 % against
   0.60 %, so the line capacitors are 7u/7u. VCG at 1.5 pF also passed (swing 1.10 V at sf_hot_low), but
   1 pF failed the swing at ff_hot (0.31 V), so VCG keeps 2 pF for margin from that edge.

Clamp capacitances missing from the noise log
   The noise bench's first ``print cpd_f cgp_f`` came after a second ``ac`` run, whose plot no longer held
   ``cpd_f``, so the figure was not printed and the post step failed. Each capacitance is now printed in
   the plot that computed it.

Area bench refused the extracted core
   Once mirror_core was drawn, ``$SIGNOFF_NETLIST`` held its extraction, with bare wiring capacitors and
   1e15 ohm ties on floating nets, and the area bench stopped on them as unknown devices. Cells named with
   ``--extracted`` may now hold such bare elements, and an ideal element anywhere else still fails.

Trim bench passed without its logic
   With no ``build/cosim`` model, ngspice printed "Cannot open shared library", went on, and the trim
   bench reported a search that never ran. That line is now one of the simulation errors that fail a
   command bench.

Core row after the M6A resize
   ``signoff/mirror_core.toml`` held M10A less M6A less 16 LSB within 40 nA, and read 58 nA once M6A
   also sank the clamp's release share. The row now holds that excess at 57 nA within 1 LSB (24 nA), and
   the core bench's fixed biases were moved to the bias cell's tt values at 6 uA.

Swing bench did not reach saturation at ff_hot
   Twenty steps of 40 nA brought OUT10 only to 1.5 V at ff_hot, short of the top of its span, so the
   endpoint line never reached the top of the range there. The bench now takes twenty-five steps, to 1 uA.

Mid-code dark offset spread over the corners
   The short GP replica first left the dark level at OUT10 about 170 mV lower at ff_hot than at ss_cold,
   against the 1 LSB budget. Most of that spread came from the replica sinks (see the drift entry above).
   With degenerated sinks the offset reads between -12 and +27 mV over the three corners.

Drawn mirror core
-----------------

``layout/mirror_core.py`` draws mirror_core with the kit's PCells, one finger a PCell, and takes every
W, L and finger count from ``build/netlist/mirror_core.spice``, so a change of the schematic redraws the
core without a change to the script. The PMOS row holds the M9 and M10A fingers in ABBA order with M10B
and M10C beside them and a dummy at each end. The NMOS row does the same for M2 and M6A with M6B and M6C.
Drains leave on Metal1 to Metal2 tracks, the gates meet on a Metal1 bus, and each degeneration resistor is
a chain of equal straight rppd segments of at most 40 um (R6B and R6C four of 36 um) joined on Metal1, so
no bent resistor is drawn. A copy of the netlist with the PMOS at L = 1.8 um redrew DRC-clean and
matched in the kit's LVS deck.

The figures below are from the first drawing, by ``make layout drc lvs pex`` and ``signoff run signoff/mirror_core.toml``
on the extracted layout.

======================================  ==========================================================
Check                                   Result
======================================  ==========================================================
KLayout DRC, one thread, no density     0 errors
KLayout LVS (kit deck)                  netlists match, dummies left out of the source (see below)
signoff LVS                             16 devices and 12 ports match
Cell area                               46.2 um x 32.8 um, 1518 um2
Wiring capacitance, signoff pex         84.9 fF in all
======================================  ==========================================================

Magic's capacitance per labelled net (``make pex``, coupling counted on both nets) is GP 4.1 fF,
VBN 10.7 fF, D9 2.0 fF, D10A 1.8 fF, D10B 0.5 fF, D10C 0.8 fF, S2 2.4 fF, S6A 1.8 fF, S6B 0.3 fF and
S6C 0.4 fF.

The ``core`` bench reads the gate pole at GP with copies of the input path's devices as loads. At the
first drawing (M9 and M10A 0.9u long, IBIAS 8 uA), on the extracted core it gave 0.68 ns and 38.4 fF at tt and 0.77 ns and 39.4 fF at ff_hot, against 0.77 ns and
43.1 fF, and 0.86 ns and 44.2 fF, on the schematic. The schematic is higher because the kit's MOS model
adds its own overlap and fringe estimate while ``pre_layout`` is 1, and the extracted netlist clears it
and carries Magic's capacitance instead. The pixel's ``mirror`` bench agrees at ff_hot (39.5 fF
extracted, 44.3 fF schematic), so the gate node now meets its 45 fF budget on the extracted core. The conversion gain on the extracted core
(``signoff sim signoff/cenmir.toml gain``) was 9.11, 8.50 and 9.76 uV/e- at tt, ss_cold and ff_hot,
against 9.15, 8.54 and 9.80 on the schematic. The README gives the figures of the present sizes.

Kit LVS deck read an empty schematic
   The deck's reader turns only M and R elements into kit devices, and the X calls of the xschem netlist
   gave a reference with no circuit, so every run failed with nothing to compare. ``python3 -m
   cenmir.netlist`` writes the deck's source with the kit devices as M and R elements.

Dummies missing from the layout's netlist
   The deck's MOS extractor drops a device whose source and drain are one net, so the four end dummies
   never appear on the layout side and the reference's dummies stayed unmatched. The deck's source leaves
   out the shorted dummies. signoff's LVS still compares them, and a dummy whose gate floats is no longer
   shorted, so both decks catch the planted floating-gate fault.

LVS outcome read from the log
   ``run_lvs.py`` exits 0 when the netlists do not match. ``make lvs`` reads its outcome line instead.

One finger for M2 and M6A
   M2 and M6A had one finger each, which allows no common centroid. The schematic now gives each two
   fingers of the same total width, and the layout places them in ABBA order like M9 and M10A.

pSD notch and thick-oxide edge
   The first DRC run found 7 pSD.b notches of 0.14 um between the PMOS PCells' own pSD and 2 TGO.a
   errors where the substrate tap between the rows ended on the thick-oxide edge. One pSD now covers the
   whole PMOS row, and the thick oxide reaches 0.3 um past both ends of the tap.

Gate node 10 fF high in the core bench
   The first ``core`` bench held VCG through 10 kohm and 100 fF, so MCG's gate moved with GP and the gate
   node read 49.4 fF at ff_hot against 39.5 fF in the ``mirror`` bench. VCG now has the pixel's own
   VCG capacitor, and both benches agree.

Frame timing and the trim at every corner
-----------------------------------------

The frame timing is kept in ``benches/timing.spice``, which the rig, the comparator bench and both trim
scripts read. STROBE rises at 47.0 ns and FCLK at 49.0 ns in each 50 ns frame, so the integration runs
from the end of the 3 ns reset to 47 ns (44 ns).

Integration window 1 ns shorter
   Moving STROBE from 48 to 47 ns ends the integration 1 ns earlier, and the frames, gain and swing
   benches read OUT10 at the new strobe. At tt, ss_cold and ff_hot (schematic) the ``frames`` bench
   reads a light signal of 1.370, 1.233 and 1.475 V against 1.422, 1.272 and 1.542 V before, since the
   light of frames 2 and 4 now runs 2 ns past the strobe. The ``swing`` bench reads 1.310, 1.064 and
   1.488 V against 1.336, 1.087 and 1.518 V, because each frame's step of light gives a smaller step.
   The conversion gain is 9.14, 8.53 and 9.79 uV/e-, as before, since its charge ends before the
   strobe, and the power at tt is 212.8 uW. The noise estimate now integrates over 44 ns, and the
   ``noise`` bench was not rerun.

Decision reached the logic after FCLK at ss_cold
   With STROBE at 48 ns and FCLK at 49 ns, a falling 10 mV decision crossed VDDD/2 at the level_down
   output 1.25 ns after STROBE at ss_cold, because the level_down's thick-oxide PMOS, run from VDDD,
   conducts only once Q is within about 0.3 V of ground. The slack is counted from the strobe driver at
   VDD/2 to FCLK at VDDD/2, less the flop's setup and 0.2 ns of margin. With the plan's STROBE at
   47.3 ns the ``comparator`` bench read -0.025 ns at ss_cold, so STROBE moved to 47.0 ns. The bench
   then reads 0.275 ns of slack at ss_cold, 0.63 ns at tt and 0.76 ns at ff_hot, and the
   ``trim_corner`` bench reads 0.31, 0.64 and 0.81 ns in the pixel. The level_down output itself is
   unchanged (1.25 ns at ss_cold), and so is the comparator's power.

Setup of the trim flop depends on the decision's edge
   The kit's slow standard-cell library (1.08 V) gives the reset flop a setup of 0.19 ns for a sharp
   data edge and 0.39 ns for a 0.52 ns edge. The level_down output's 20 to 80 % edge is 91 ps at
   ss_cold (``comparator`` bench, ``logic_slew_ps``), so the setup is taken as 0.22 ns.

Code changed 1.1 ns after FCLK in the trim benches
   d_cosim delays its outputs by 1 ns unless its ``delay`` is given, so the code reached the shifters
   later than any flop would drive it, and the trim bench's decision bridge added its own 50 ps. The
   trim logic now has a 10 ps d_cosim delay, a 0.34 ns clock-to-Q buffer on each output (the slow
   library into one level_up input) and a buffer of the setup time on DECISION, so a decision that
   misses the setup is taken a frame late in the bench as it would be in silicon.

Measure named after a node hid the node
   The first ``trim_corner`` run measured DONE into a vector named ``done``, and the ``wrdata`` that
   followed wrote that constant in place of the node ``v(done)``. Measures now have names of their own.

Late search passes a bar of 1 LSB when the null is near a trial code
   A search that takes each decision a frame late ends at code 24 for any null between 16 and 24. With
   the planted 5 LSB of dark current at PD the nulls measured by the ``trim_corner`` bench are 21.7 at
   tt, 21.5 at ss_cold and 22.2 at ff_hot, and the code row (19 to 23) holds for nulls from 19 to 24,
   so the pixel's systematic dark offset may move by about 2 LSB either way before the row needs a new
   plant. The late search was run once, with the deliberate test bug ``tests/faults/late_decision.patch``
   (a register on DECISION in ``trim_sar``) applied to a copy. It ended at code 24 at every corner with
   residuals of 2.5 LSB at tt, 2.6 LSB at ss_cold and 2.1 LSB at ff_hot, so ``trim_corner_code`` and
   ``trim_corner_residual`` both failed, while ``decision_path`` and ``code_path`` passed because the
   analog paths were unchanged. The late residuals read less than the 3.5 LSB that the codes imply,
   because OUT10 compresses below the reset level.

LSB read from clipped trial frames
   The first ``trim_corner`` took the LSB from the two trial frames with codes furthest apart. In the
   late search those were 16 and 28, and the output at code 28 clips, so the LSB read 52.5 mV instead
   of 61.8 mV at tt. The LSB is now taken from the first two trials (16 and 8 or 24).

Trim DAC and pixel area
-----------------------

The trim DAC was cut from 2625 um2 to 591 um2 of device area. The slaves are 0.5u/20u units, which keep
the W/L of the 1u/40u units at a quarter of the area. The reference keeps its copy of the injection unit
but uses five units in series (IBIAS/5) instead of ten, and a 5:1 PMOS mirror feeds IBIAS/25 into a diode
of ten slave units, so one LSB is still IBIAS/250. Each idle bit steers its current into a dump node D,
which an NMOS with its gate on VBNC (0.5u/1.5u) holds near the level of S, instead of into VDD.

Device area above budget
   The ``area`` bench (``signoff sim signoff/cenmir.toml area``, schematic netlists) read 3721 um2 for the
   pixel before the change, 2625 um2 of it in the trim DAC. With the smaller DAC the pixel reads 1687 um2
   against the 1500 um2 stretch row. The VCG capacitor in ``input_stage`` (80u/8u, 640 um2) is the largest
   remaining part and is left for the lag work, which sizes it by measurement. Without it the pixel would
   read 1047 um2. The column's bias cell (146 um2) is printed apart.

Code steps disturbed the DAC current for many frames
   A code step that moves a sink's drain between S (0.8 V) and the VDD dump (about 2.3 V) couples onto the
   DAC gate node through each sink's gate-drain capacitance, and that node recovers slowly. The ``dac``
   bench now steps the code once a frame at FCLK through the pixel's level_up cells and compares the
   current with its settled value. On the 1u/40u DAC, the same sequence read errors up to 8.5 LSB 1 ns
   before the reset ended and up to 1.0 LSB averaged over the integration window (tt, ngspice on the
   schematic outside signoff, with the first five steps of the sequence). The dump node D keeps the idle
   drains within about 0.15 V of S, which brought the figures to 0.29 and 0.066 LSB at tt.

Dump node kicked by the dump switches
   With D held only by a source follower, a step that turns several dump switches on kicked D up by about
   0.43 V through their gates, and D then recovered only at the dump current (0.75 LSB left 1 ns before
   the reset ended, tt, after 01111 to 10000). A dummy of the dump switch's size, shorted on D and driven
   from the bit, cancels most of that kick. Dummies of 0.3u and 0.35u moved the error between steps
   rather than removing it.

Residual settling after a code step
   The sink current still relaxes over about 2 ns after its drain moves by a few tens of millivolts, with
   the gate node nearly still, through the kit's junction and bulk network of the long sink devices. The
   remaining error is 0.3 to 0.4 LSB 1 ns before the reset ends and 0.02 to 0.11 LSB over the window, so
   the window row misses its 0.1 LSB bar at ss_cold.

DAC steps kick VBNC
   Fed from the bias cell instead of ideal references, with S held by a replica of M5a, the same bench read
   up to 1.3 LSB 1 ns before the reset ended and 0.09 to 0.12 LSB over the window, because the dump
   cascode's gate couples the D step onto VBNC (18 mV at ss_cold). A constant keeper of about 8 LSB on D
   moved the tt figures from 1.00 and 0.114 LSB to 0.82 and 0.126 LSB there, and was not kept. Open. That
   version of the bench also lost its operating point in some mismatch samples at tt and ff_hot. The
   bench now takes VBNC from a bias cell of its own, with the pixel's 0.25 pF on it, and S follows VBNC
   less M5's gate-source voltage, and its code-step rows read 1.00 and 0.24 LSB at ss_cold (stretch
   misses, in the pending list).

Model, trim logic and flow
--------------------------

Model gain 4.2 % high
   The first model bench took N10's capacitance from the 10 fF branch fed by ideal current sources at D10A
   and S6A, and predicted 9.50 uV/e- against the transistors' 9.12 at tt. A run of the pixel's blocks with
   series sources in the branch showed where the charge went: 1.0 % of the photocharge was still on PD
   and GP at the strobe, and the subtraction side took another 2.2 % as S6A and D10A followed N10 through
   their cascodes. The node run now uses the real mirror, clamp and DAC at the mid code with the known
   charge added at D10A, the two input poles come from the admittance of PD and GP at 100 MHz, and N10's
   leak through the output conductance is taken at the mid code. The model bench then read 1.13, 0.24
   and 1.67 % at tt, ss_cold and ff_hot.

Model dark offset without the clamp's release
   The first fit gave -121 mV at OUT10 at the mid code, against -2.7 mV in the ``frames`` bench at tt,
   because it counted only the DC currents. GP leaves the clamp about 49 mV below its settled dark level,
   and M10a copies the charge that GP takes back. With that charge from the clamp run (the pixel's blocks
   with the DAC at the mid code), the model reads -14 mV at tt. The remaining difference is the part of
   the release that the model's single capacitance at GP does not describe.

Lit operating point lost in one mismatch sample
   In sample 15 of ``make records`` the operating point solved afresh for the lit pixel settled with every
   current near 1 pA and the bias cell's input resistor far beyond its voltage range, and the bench
   stopped on the wrong sign of the light step, as it must. Every step after the first operating point is
   now a dc sweep, which starts from the previous solution.

Code outputs of trim_sar missed setup at the slow corner
   The first flow run missed setup on all six outputs by 0.09 to 0.125 ns. The code path has 0.35 ns from
   FCLK to the port (3 ns to 1 ns before the next reset ends, less the level_up budget of 2 ns and the
   DAC's 0.65 ns), and the flop, the flow's output buffer and CODE[4]'s inverter took more. The flow now
   buffers inputs only, drives CODE[4] from a flop's Q_N, and gives each output flop a twin that takes the
   search logic's loads. With each output loaded by one level_up input (about 11 fF) the worst setup slack
   is 0.006 ns at the slow corner.

Metal3 spacing error beside the power ring
   With a 17.5 um core margin, detailed routing left one Metal3 spacing error between FCLK's pin and the
   ring's via stacks, after 73 s of repair passes. A 20 um margin routes clean in a few seconds.

Empty flow reports
   The router's DRC report and the antenna report are empty files when there is nothing to report, so an
   empty file can't tell a clean design from a step that did not run. The flow script compares the DRC
   report with the router's last violation count, and takes the antenna count from ``check_antennas``'
   return value.

Model bench lost a figure at ff_hot
   The first clean-clone run of the ``model`` bench stopped at ff_hot, where the DAC's dc sweep to 3.6 V
   in steps of 0.36 V ended a rounding short of 3.6 V and ``meas ... at=3.6`` found nothing. Every dc
   figure is now read at the sweep's last point.

Model bench with a typed IBIAS
   The first model bench divided its currents by an IBIAS of 6 uA typed as a default, unless signoff set
   one. A run with ``--at ibias=5u`` then divided currents simulated at the include's 6 uA by 5 uA. The
   bench now takes IBIAS from the current source of its own currents run, so its ratios always match what
   ran. Note that ``--at ibias=`` does not reach the command benches' decks, which include the operating
   point after signoff's header.

DAC bench with its own frame timing
   The ``dac`` bench still set its own STROBE (47.3 ns) and code step (49.3 ns) after every other bench
   had moved to the timing include. It now reads the include, and the code step at FCLK's 49.0 ns leaves
   0.84 LSB at the end of the reset at ss_cold instead of 1.00 LSB. In the same run one mismatch sample
   of the bench lost the bias cell's operating point at the start of its transient (timestep too small
   at the IBIAS node of the bench's own bias cell). The node now has the column's 200 fF and a nodeset
   near its level, and every sample gives a figure.

Logic bench
   ``within`` is a SystemVerilog keyword, so a function of that name stopped iverilog with a syntax error.
   The first header of the ``done_early`` test bug said only that DONE rose a frame early, but DONE also
   falls again when the search ends, and the header now says both.

Two-frame trim trials
---------------------

Code slack caught the next edge's code
   The first ``trim_corner`` run after FCLK moved to 1 ns into the frame printed a code slack of -0.37 ns
   at tt. Each edge's window ran to its deadline, 1 ns before the reset of the following frame ends,
   and so took in the BIT lines that the next FCLK edge switches at the start of that frame. Each edge
   now looks for its BIT crossings only up to the next edge.

``before`` is a keyword
   A task argument named ``before`` stopped iverilog with a syntax error in the logic bench, as
   ``within`` did earlier. It is named ``previous``.

DAC step judged in its compare frame
   The ``dac`` bench now steps the code at every second FCLK and judges each code 1 ns before its
   compare frame's reset ends, 51 ns after the step. The step row falls from 0.84 LSB to 0.22 LSB at
   ss_cold and is met. The mean over the compare frame is 0.21 LSB against 0.1 LSB, and the two
   figures are nearly equal, so what is left is a slow tail, not the step's settling. It comes from the
   first step of the sequence (00000 to 11111 right after the operating point); the later steps leave
   0.005 to 0.13 LSB. The window row stays on the pending list with its figure. The step row measures
   the DAC's settling where the code path needs it, so the code path's 0.65 ns is no longer the only
   figure for it; with the DAC extracted the step reads 0.15 LSB at ss_cold.

Comparator budget with the later FCLK
   The comparator-to-logic budget of 1 ns was the time that the first frame timing left between STROBE
   and FCLK. With FCLK 4 ns after STROBE, the budget is that time less the flop's setup and 0.2 ns of
   margin (3.58 ns, rounded down to 3.5 ns). The bench reads 1.25 ns at ss_cold and the row is met.

Frame-rate modes
----------------

IBIAS of each mode
   The modes keep the benches' charges and scale IBIAS with the frame rate. IBIAS was chosen from
   ``signoff sim signoff/cenmir.toml lag|noise --corner tt --at mode=10 --at ibias=...`` (schematic,
   mirror_core extracted).

   .. list-table::
      :header-rows: 1

      * - Mode, IBIAS
        - Lag at tt (%)
        - Noise estimate at tt (e- rms)
      * - 10 Mfps, 2 uA
        - 0.30
        - 1328
      * - 10 Mfps, 2.5 uA
        - 0.08
        - 1423
      * - 10 Mfps, 3 uA
        - 0.07
        - 1504
      * - 10 Mfps, 4 uA
        - 0.14
        - 1639
      * - 50 Mfps, 12 uA
        - 60.8
        - 928
      * - 50 Mfps, 15 uA
        - 34.4
        - 978
      * - 50 Mfps, 18 uA
        - 24.4
        - 1020
      * - 50 Mfps, 24 uA
        - 20.7
        -
      * - 50 Mfps, 30 uA
        - 22.1
        -

   The plan's 3 uA at 10 Mfps misses the noise row by 4 e-, so 10 Mfps runs at 2.5 uA. At 50 Mfps the
   lag stays near 20 % however large IBIAS is, so the plan's 15 uA is kept.

Reset width at 50 Mfps
   With the 1.2 ns reset the ``lag`` bench read 37.0, 124.6 and 15.1 % at tt, ss_cold and ff_hot (cells
   extracted, body-tied follower as a schematic, 15 uA). After the bright case, PD ends the frame 0.52 V
   below its dark level and GP 0.94 V below it at ss_cold, about 110 fC on PD's 211 fF and 59 fC on GP's
   63 fF. The clamp restores PD with a time constant of about 0.41 ns, and GP only after PD, because MCG
   draws PD's recharge from GP. One percent of the saturated swing allows about 1 mV on PD, so PD alone
   needs about 6.3 time constants (2.6 ns). The followers' reset sinks bring OUT10 from 2.13 V to 0.13 V
   in 2.0 ns, and N50 and N100 are within 15 mV of VRST by then. ``signoff sim signoff/cenmir.toml lag
   --corner C --at mode=50 --at treset=...`` gave these lags:

   .. list-table::
      :header-rows: 1

      * - Reset (ns)
        - 1.2
        - 2.0
        - 2.5
        - 3.0
        - 3.5
        - 4.0
      * - tt (%)
        - 37.0
        - 2.62
        - 0.315
        - 0.361
        - 0.502
        - 0.564
      * - ss_cold (%)
        - 124.6
        - 19.0
        - 4.62
        - 0.785
        - 0.469
        - 0.452
      * - ff_hot (%)
        - 15.1
        - 1.04
        - 0.332
        - 0.460
        - 0.536
        - 0.480

   At the crossings sf_hot_low needs the most (2.24, 0.41 and 0.27 % at 3, 3.5 and 4 ns), so the reset
   at 50 Mfps is 4 ns, about 1 ns beyond the edge. The frame stays 20 ns and STROBE 17 ns, so the
   integration window falls from 15.8 ns to 13 ns. A larger IBIAS does not shorten the clamp's recovery,
   and 15 uA stays: at 4 ns, 12 uA gave 0.797 V of function at ss_cold and 13.5 uA 0.816 V.

Power at 50 Mfps (open)
   The ``frames`` bench reads 715 uW at tt with the 4 ns reset (497 uW with 1.2 ns). The strobe takes
   121 uW. Each nanosecond of reset adds 78 uW at 15 uA and 52 uW at 6 uA, the followers' reset sinks
   (230 to 250 uA together) and the clamp's replicas (15 IBIAS). The rest of the pixel takes 282 uW. The
   least found was 349 uW, at 6 uA with the 1.2 ns reset, where lag misses, and at 6 uA with 3 ns the
   function row falls to 0.667 V, because the mirror needs about 15 uA to follow a light step within the
   13 ns window. The row stays on the pending list until the reset sinks, the clamp current and the
   strobe energy are all reduced.

Function at 50 Mfps
   The light of frames 2 and 4 runs on the second half of each frame and ends on the boundary, so at
   20 ns 3 ns of the 10 ns fall after STROBE (30 %, against 12 % at 20 Mfps). With the body-tied
   followers the row reads 0.869, 0.831 and 0.854 V at tt, ss_cold and ff_hot with the 4 ns reset (0.938,
   0.875 and 0.935 V with 1.2 ns). Outside CI it misses at three crossings (0.752 V at ff_hot_low, 0.768 V
   at sf_hot_low and 0.746 V at ff_hot_wcs, ``signoff sim signoff/crossings.toml frames --corner ...
   --samples 0 --at mode=50``). At ff_hot_low the mid-code dark offset (355 mV) uses up N10's headroom at
   3.0 V and leaves M8 64 mV at the strobe. At ff_hot_wcs the node gain is 7.70 uV/e- against 8.75 at
   ff_hot, and the signal is simply smaller.

Linear swing at 50 Mfps (open)
   OUT10's steps grow about 8 % over the first fifteen frames (52.6 to 61 mV at tt), so every span lies
   1.0 to 1.5 % off its endpoint line and passes only where the top's compression cancels that. The
   figure therefore flips between about 1.2 V and 0.05 V with small changes: 1.110, 0.923 and 1.129 V at
   tt, ss_cold and ff_hot with 1.2 ns, 1.148, 0.974 and 1.165 V with 3 ns, and 0.053, 1.004 and 1.239 V
   with 4 ns. About 4 mV of the first step is the bench's dark reference, taken one 20 ns frame after the
   operating point, which still sits 3 to 4 mV above the settled dark level. At ss_cold N10's steps grow
   7 %, and OUT10's incremental gain over N10 rises from 0.86 to 0.92, because at 50 Mfps the follower is
   still slewing at the strobe.

Dark offset at 50 Mfps
   The null of the ``trim_corner`` search moves from 20.6 codes at 20 Mfps to 24.9 at 50 Mfps (tt),
   so the systematic dark offset does not scale with IBIAS as the mismatch does. M6A's excess is sized to
   cancel the clamp's release over 44 ns at 6 uA, and over 13 ns at 15 uA it cancels much less. With the
   4 ns reset the null is 24.8, 23.4 and 29.5 codes at tt, ss_cold and ff_hot, and at the crossing
   ff_hot_wcs the 50 Mfps search never changes its decision, so the null lies beyond code 31 there. A code found at 20 Mfps
   leaves 127 to 204 mV at 50 Mfps in two mismatch samples of the ``trim`` bench, against 14 to 19 mV at
   20 Mfps. Each mode must be trimmed in that mode.

Drawn cells
-----------

Every leaf cell has a KLayout script of its own in ``layout/``, drawn from its netlist with the kit's
PCells. The shared modules are ``draw.py`` (primitives), ``branch.py`` (the three branches),
``shifter.py`` (the two level shifters) and ``bands.py`` (rows of fingers between straight tracks, for
the input stage and the reset clamp). Figures below are from ``make pex-CELL`` (Magic, couplings
included) and ``signoff sim`` runs of the cell's own bench or of the pixel.

Refusals that let the build go on
   A drawing script that met a netlist it could not draw raised ``SystemExit("...")``. Under
   ``klayout -r`` that exits 0 and prints nothing, so make carried on with an old GDS or none. Every
   script now stops through ``draw.refuse``, which prints the reason and exits 1, or through an
   exception, which KLayout reports with exit code 1.

A shared drawing module did not rebuild its cells
   The GDS rule named only the cell's own script, so an edit of ``branch.py`` left the branch layouts
   stale. Every non-cell module in ``layout/`` is now a prerequisite of every GDS.

DRC target passed with a violation
   ``make drc-trim_dac`` read only the deck's error count line and passed while its log named a
   violated M1.b rule. The target now also fails on a "Violated rules" line and requires the deck's
   pass line.

Own benches held other cells as schematics
   A cell's own configuration lists that cell alone, so a bench that also instantiated the follower
   or the bias cell failed its row with "has no layout yet". Each drawn cell's row runs on a bench
   that holds that cell alone (``branch_10f.sp``, ``follower_alone.sp``, ``dac_alone.sp``, ``clamp.sp``,
   ``strongarm.sp``), with kit devices or fixed sources for the rest.

Swing figure one light step lower
   With branch_10f or the follower extracted the linear swing at ss_cold read 1.16 to 1.19 V against
   1.21 V. Each light step of the swing bench moves OUT10 by about 50 mV, and the 1 % bound now falls
   one step earlier. The junction areas of N10 equal the schematic's, and the schematic without the
   follower's input wire load gives 1.18 V, so the change is the figure's step and not lost
   linearity.

Branch node wiring
   N of branch_10f extracts at 2.4 fF against the 1 fF estimate, most of it the MIM's own top-plate
   edge to Metal5. M8 and M5 are two-finger devices whose shared middle drain is N. The conversion
   gain at ss_cold moved from 8.53 to 8.60 uV/e-, because the drawn drains are smaller than the
   schematic's estimate.

Trim DAC steering couplings
   The first drawing of the trim DAC left 6.0 LSB at the end of the reset and 3.1 LSB over the frame
   after a code step at ss_cold. The dump node D drifts about 10 mV/ns for tens of ns after a step, and
   three couplings turned that into output current: the B0_B spine beside the VB spine (4.1 fF, whose
   diode recovers over about 100 ns), S beside D and the steering nodes (13.5 fF), and neighbouring
   steering tracks (8 fF). S now leaves its switches upward, VB and P run on spines of their own, and
   bit 4, which is every second finger, takes the lowest track. VSS shields between every pair of
   unit fingers helped the step but put 50 fF on X4, and were removed.

Input stage and clamp joins
   Joining GP and PD at the input stage's far edge gave 14.1 and 7.5 fF. The joins now sit at the
   signal devices, whose drains are shared, for 6.8 and 5.3 fF. In the reset clamp, MPR's short
   neighbours in its 12 um row had 12 um drain wires, and MPR moved to a row of its own.

Clamp release with the drawn input stage and clamp
   The charge that the clamp's release returns into N10 fell from about 1.2 LSB on the schematic to
   near zero with the two cells extracted, because the extracted GP and PD wiring moved the replica
   levels. M6A's excess, which was sized to cancel that charge, then pulled the dark offset about
   1.4 LSB low, and the ``trim_corner`` null fell from 20.6 to 19.4 codes, on the edge of its row.
   M6A is now 1.88 um instead of 1.90 um.

Level shifter wells and implants
   The first column placement measured from the wrong edge of the drain strip, so devices overlapped
   (CntB, Gat.b, M1.b). MN3 and MP3 share gate QB and their contacts sat 0.05 um apart (V1.a). The PMOS
   PCells' own pSD stood 0.24 um apart (pSD.b), so one pSD covers each run of PMOS, as in the trim DAC.

Comparator wiring
   The first drawing of the comparator (54.7 x 52.1 um) left 20 to 48 fF on its internal nets against
   0.5 to 2 fF in the schematic's estimates. Its own bench then gave 5 wrong decisions of 9 at 5 mV
   at ss_cold, and the set/reset stage missed the strobe even at 60 mV. The comparator was drawn again
   in five rows (24.0 x 36.2 um) with short local tracks. In the first compact drawing STROBEB's column
   ran beside XN (5.2 fF against 2.0 fF to XP), and XP won every decision, so the core is now drawn as
   exact mirror images with STROBEB on the centre line. M1 to M6 are split into four pieces each, the
   fewest that give a common centroid and mirrored wiring together, and Metal4 bridges join each pair's
   halves over the input row, every bridged column crossing all the bridges. The halves of each pair
   agree within 0.01 fF. XP and XN still carry 27 fF, and the decision time at ss_cold is 1.23 ns
   against the 1 ns budget (0.73 ns on the schematics).

Fault builds raced on the kit's PCell files
   Two clean-clone CI runs failed one planted fault each (m10a_finger_width, then r6a_copied_length),
   because the fault's layout build stopped on "No such file or directory: '/tmp/via_stack_code_pre.py'".
   The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names and deletes them
   after loading, so two KLayout runs at once remove each other's files. signoff builds the faults'
   copies at the same time, and ``make -j`` did the same. Each layout build and the picture now run with a
   TMPDIR of their own under build/tmp, and ``make -j8 layout`` draws every cell alike (compared by
   KLayout's layout diff).

Pixel with every cell drawn
---------------------------

Operating point lost in mismatch samples
   In the first sign-off run with every cell extracted, 7 of the trim bench's 40 mismatch samples lost
   the operating point: every node went to NaN in the first Newton steps, and gmin and source stepping
   failed. The same samples converged with the bias cell's schematic in place of its extraction, but so
   did they with any change that reorders the mismatch draws, so no single device was found at fault.
   A 1 Tohm shunt on every node (``rshunt=1e12`` in the pixel configuration's options) lets all of them
   converge. It moves N10 by about 6 uV over a frame.

Swing bench figure set by numerical jitter
   At the swing bench's 0.5 ns time step, OUT10's steps from frame to frame carried about 2 % of jitter
   (85.5, 87.6, 86.1, 89.8 mV at ff_hot), which a 0.1 ns step or a reltol of 1e-5 removes. The linear
   span is the largest span within 1 % of its endpoint line, so the jitter decided whether a span passed.
   The bench now runs at 0.1 ns. The smooth ramp shows the real shape at ff_hot: the followers' body
   effect raises OUT10's incremental gain from 0.78 to 0.85 over the ramp, N10's steps grow by about 3 %,
   and every span from 0.9 to 1.4 V lies 1.0 to 1.2 % off its line. A span passes only where the top's
   compression cancels that, at 1.52 V with mirror_core drawn alone, at 1.49 to 1.64 V with any one of the
   trim DAC, the input stage or the reset clamp left as a schematic, and nowhere above 0.65 V with all of
   them drawn (1.03 % at 1.57 V). The row misses at ff_hot and stays on the pending list.

Hot rerun's held code
   The trim bench set each held bit with ``let bit0 = final0 > 0.6``. In ngspice's control language ``>``
   redirects the output to a file named 0.6, so each bit held the code line's voltage and the held code
   drove 1.44 V at a 1.2 V VDDD. The comparison is now ``gt``.

Swing at ff_hot against VRST (attempt 1)
   A higher reset level raises the followers' source voltage at the bottom of the ramp, where their
   body effect changes fastest. ``signoff sim signoff/cenmir.toml swing --at mode=20 --at vreset=...``
   with every cell extracted gave these linear spans:

   .. list-table::
      :header-rows: 1

      * - VRST (V)
        - tt (V)
        - ss_cold (V)
        - ff_hot (V)
      * - 1.10
        - 1.410
        - 1.172
        - 0.647
      * - 1.15
        - 1.337
        - 1.104
        - 1.569
      * - 1.20
        - 1.331
        - 1.097
        - 1.492
      * - 1.25
        - 1.258
        - 1.028
        - 1.486
      * - 1.40
        - 1.103
        - 0.883
        - 1.325

   ss_cold loses span at the top as VRST rises, while the ff_hot figure jumps between 50 mV steps,
   because every span there stays about 1 % off its line and passes only where the ramp's top happens to
   cancel it. VRST stays at 1.1 V, since a choice that passes by that balance would not hold margin.

Linear swing restored with body-tied followers (attempt 2, adopted)
   The bow that the swing bench read at ff_hot came from the followers, so M1 of each follower now sits in
   the kit's isolbox with its body on OUT (architecture changes, body-tied followers). Its gain reads
   0.974 at the reset level at every corner and moves by 0.27 to 0.30 % from the reset level to 2.6 V in
   the follower's own bench, against 0.823 to 0.828 and about 4 % with the body at VSS. ``signoff sim
   signoff/cenmir.toml swing --corner tt,ss_cold,ff_hot --at mode=20`` with every cell extracted, the
   follower with its isolbox among them, gives 1.545, 1.285 and 1.797 V at tt, ss_cold and ff_hot,
   against 1.410, 1.172 and 0.647 V before. OUT10's steps still grow by about 5 % over the first 1.5 V at
   ff_hot (92.5 to 97.8 mV), the branch node's own share, which stays inside the 1 % bound because it is
   spread evenly over the ramp. VRST stays at 1.1 V.

Isolbox that neither extractor could close
   Magic extracts M1 in its isolated p-well with its body on OUT, but has no isolbox device, and
   signoff's LVS reads no isolbox in a schematic. The kit's KLayout deck extracts the isolbox with its
   area and perimeter, but leaves its tub a net of its own, because the PCell's diode marker over the
   n-well ring keeps the contacted ring from forming a tap, so no schematic with the tub on VDD matches.
   The pixel therefore simulates the project's own extraction of the follower (``build/isolbox``):
   Magic's netlist with the isolbox that the deck finds, its length and width solved from its area and
   perimeter. ``make lvs-follower`` runs the deck with the tub on a net of its own in the source, and the
   follower's LVS stays open in the pending list.

Dark offset rose with the body tie
   After the reset the RST sink lets OUT10 rise by about 0.44 V at tt, from 0.12 V to its dark level,
   while N10 floats. With the body on OUT, M1's gate couples to that step through its gate-to-body
   capacitance as well as its gate-source capacitance, and the step is 0.1 V larger, since the dark level
   no longer carries the body effect. In the ``frames`` bench's netlist at tt, N10 sits 44.6 mV above
   VRST at the strobe of a dark frame, against 16.0 mV with only M1's body moved back to VSS. The mid-code
   dark offset (``frames.dark_offset_mv``) reads 52, 51 and 73 mV at tt, ss_cold and ff_hot (0.91, 0.95
   and 1.22 LSB of ``trim_corner.lsb_mv``), and the trim search's null moved from 20.8 to 21.2 codes to
   21.4 to 21.9. M6A is drawn as two fingers on the 10 nm grid, so its next width (1.90 um) would move the
   null by about -1.6 codes, to an offset of the other sign and about the same size. M6A stays at 1.88 um
   and the trim absorbs the offset.

Follower bench read a gain of zero
   The ``follower`` block bench ran its transient first and its small-signal sweep after it. Started from
   the transient's last state, ngspice's DC solver settled the body-tied follower's output at VDD (gain
   -0.0007, gate-source voltage -2.2 V at tt), while the operating point before the transient had it at
   0.497 V. The sweep now runs first and reads 0.974 at every corner and crossing.

Plots labelled the extracted pixel as schematic
   The plots script took every comment line of a run's cell file as a cell, and the follower's own
   extraction keeps Magic's title comment, so the captions of the clean-clone run read "schematic cells
   with ... extracted". The script now reads the cells from the file's .subckt lines.

Comparator energy and offset
----------------------------

Energy per decision
   Each group of the extracted comparator's devices was given its own supply in a copy of the
   ``comparator`` bench's stimulus (not kept in the project), and the charge over two decisions gave
   these shares at tt, ss_cold and ff_hot, in pJ a decision, before the resize: the tail and its boost
   2.09, 1.61 and 2.70 (every core node, the pair's channel, SET and RESET), the boost's delay inverters
   0.43, 0.34 and 0.53, the strobe inverter 0.39, 0.30 and 0.51, the detectors' precharge 0.33, 0.25 and
   0.41, and the SR output latch 0.22, 0.18 and 0.27, 3.46, 2.68 and 4.41 in all. The pair's gate charge
   drawn from OUT10 and OUTR nets to zero over a strobe. About 0.18 pJ of the tail's charge arrives after
   Q has crossed, from the boost still charging, and the drawn wiring adds 48 % to the schematic's
   2.34 pJ at tt.

Comparator resized and its tracks spread
   The strobe pull-up, the boost, its delay inverters, the reset devices and the output stage were
   roughly halved, and the layout's tracks and bridges spread, with XP and XN bridged over the latch row,
   which cut their wiring from 26.9 to 19.8 fF. The input pair, the latch and the tail are unchanged.
   The ``comparator`` bench (cells extracted, follower as a schematic) reads 58.0, 45.3 and 73.5 uW at
   tt, ss_cold and ff_hot, against 69.4, 53.6 and 88.3 uW, and decisions of 0.954, 1.175 and 0.870 ns,
   against 1.005, 1.21 and 0.93 ns. The offset is unchanged at 6.5 mV sigma at tt. The power, offset and
   decision budgets stay on the pending list.

Offset set by the kit's length draw
   Deterministic gate-shift and length-shift runs on the schematic at tt show that a 3 nm shift of one
   device's length, the kit's sigma for every instance whatever its area, moves the offset by 4.3, 4.2 and
   2.0 mV on M1, M3 and M5, against 2.3, 2.2 and 3.3 mV from the pairs' thresholds, because the HV PMOS
   current moves 0.78 % per 3 nm at L = 0.5 um and the pair runs near a gm/Id of 1.8 when the latch
   decides. The schematic, one instance a device, predicts 10.1 mV against 10.6 mV measured over 10
   seeds. The drawn cell splits each device into four pieces, which halves the length terms (6.4 mV
   predicted, 6.2 mV measured). The offset therefore falls only with more pieces or longer devices, not
   with the pair's area alone.

Smaller comparator (attempt 1)
   A pair of 8u/0.5u, a 2u latch, MT at 0.6u and MB at 3u took 1.10, 0.85 and 1.42 pJ on the schematic,
   but drawn with the same script and extracted 2.33, 1.78 and 2.94 pJ, with decisions of 1.56, 1.98 and
   1.43 ns, past the strobe at ss_cold, because the four-piece rows keep XP's wiring at 22 to 24 fF when
   the devices shrink. Not kept.

Comparator without its boost (attempt 2)
   One tail of 1.5u or 3u with a 4u/2u pair and a 1u latch took 0.93 to 1.06 pJ at tt on the schematic,
   but decided in 1.13 to 1.27 ns, and its offset was 20.6 mV sigma over 10 seeds, since the latch's
   small devices then dominate. A weak tail (0.5u/0.8u) made no decision within the strobe. Not kept.

Comparator with long channels (attempt 3)
   Pairs of 6u to 8u by 1 um and latches of 0.6 to 0.9 um predicted 10.9 to 12.2 mV of offset on the
   schematic, since M5's share rose from 0.39 to 0.74 mV per mV, and decided in 1.1 to 1.6 ns at ss_cold.
   Not kept.

Tail shut off after the decision (attempt 4)
   NAND gates of STROBE or DELAY with SETB and RESETB cut the charge after the decision from 60 to 15 fC,
   but their own gate charge left 1.07 pJ against 1.10 pJ at tt. Not kept. A drawing with shared
   diffusion, or M3 and M4 with their bodies on their sources (DP must rise about 1.6 V before M3
   conducts), is the next step.

Supply rejection
----------------

The ``supply`` bench runs a dark pixel at the mid code on the pixel rig four times: at VDD, with a 30 mV
VDD step in the middle of frame 3's integration held to the end of the run, from an operating point at
VDD plus 30 mV, and at that offset with RST's high level moved as well. The step comes through the rig's
1 ohm wiring with a 0.2 ns edge, and it points back toward 3.3 V, so it is -30 mV at ff_hot. The
figures are OUT10 less OUTR per volt of VDD (``signoff sim signoff/cenmir.toml supply --corner
tt,ss_cold,ff_hot -j 2``, cells extracted, follower as a schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step frame
     - Next frame
     - Frame 8
     - Steady
     - OUT10 alone, steady
     - Steady, RST moved too
   * - tt
     - 1.38
     - -0.187
     - -0.188
     - -0.149
     - -0.128
     - -0.031
   * - ss_cold
     - 1.33
     - -0.148
     - -0.143
     - -0.091
     - -0.071
     - -0.010
   * - ff_hot
     - 1.41
     - -0.222
     - -0.193
     - -0.146
     - -0.125
     - -0.002

OUTR moves by +0.021 V/V at every corner. With every cell as a schematic the next-frame, frame-8 and
steady figures are -0.181, -0.141 and -0.134 at tt and -0.157, -0.157 and -0.152 at ff_hot, and at the
revision before the followers' isolbox they are -0.162, -0.143 and -0.101 at tt and -0.209, -0.125 and
-0.081 at ff_hot. The settled figure therefore did not grow when the cells were drawn, and the 0.3 to
0.6 V/V read earlier was not reproduced. The drawn cells add to the frames that follow a step. A
30-frame run of the step case comes within 0.015 V/V of the steady figure by frame 30.

VDD step in the integrating frame
   A step during integration gives 1.4 V/V in that frame at every corner, about 0.7 LSB for 30 mV. At
   ff_hot, 0.5 ns after the edge, N10 has moved by 0.33 of the step, and GP lags VDD by 6 mV for about
   2 ns (26.6 mV of 30 at 2 ns, 29.8 mV at 10 ns), which M10a integrates, so N10 ends the frame 43.6 mV
   off. M10a's source follows VDD at once and its gate only through the gate-node pole. The part at the
   edge (about 0.3 V/V) is N10's capacitance to VDD. A quiet pixel VDD during integration, or a slower
   supply edge, is the remedy, and no cell change is proposed.

Dark level after a step, carried by the trim DAC's P to VB coupling
   With the trim DAC's schematic in the pixel, the next-frame figure is -0.121 at tt and -0.143 at
   ff_hot, against -0.187 and -0.222 with its drawing, and no other cell moves it by more than 0.03 at
   both corners. Stepping only the DAC's VDD, with the other blocks on a second, quiet VDD, gives
   -0.057 in the next frame and -0.072 at frame 8 at tt, but only -0.005 when steady. The extracted
   trim_dac holds 5.0 fF between P, the gate of its PMOS 5:1 mirror, and VB, the gate of the slave sinks.
   P follows VDD, so a step kicks VB by about 0.2 mV, and VB, held by a diode at IBIAS/25, recovers over
   about 0.7 us, some thirty frames. With that capacitor removed from the extracted netlist the
   next-frame figure reads -0.146 at tt and -0.182 at ff_hot. VB should be drawn away from P, with a VSS
   track between them, and kept off VDD.

Settled supply sensitivity, carried by the GP replica's release level
   The steady error appears within 7 ns of each reset's release, not as a ramp. At tt GP leaves the
   clamp 30.92 mV up after a +30 mV step and settles at 29.99 mV, so the GP replica's level moves 3 %
   more than VDD, and N10 gains about -6 mV per mV of that error. Moving RST's high level with VDD
   brings the steady figure from -0.149 to -0.031 at tt and from -0.146 to -0.002 at ff_hot, so most of
   it tracks VDD less RST. In the reset clamp MGK (gate RST) carries the replica current from GR, about
   0.9 V below VDD, and its drop depends on RST less GR. Gating MGK from a copy of RST buffered on the
   pixel supply (an inverter in a copy of the extracted clamp) gave -0.065 at tt and -0.104 at ff_hot,
   but also moved the dark offset by +128 mV at tt, so it is an indication, not a measured fix. A local
   RST buffer on VDD for MGK and MPK, or a wider MGK, is expected to give about -0.03 V/V.

Light response depends on the trim code (PRNU)
   The ``trim`` bench's PRNU reads 1.62 % at tt over 40 samples with every cell extracted (follower as a
   schematic) and 0.78 % with the trim DAC's schematic in place of its drawing. It is not the DAC's
   matching: with mismatch turned off on every device of the extracted DAC, a 40-sample gain run reads
   1.61 % against 1.56 % as drawn. It is the capacitance of the steering nodes X0 to X4 (4.1, 8.8, 11.9,
   15.6 and 12.4 fF in the extraction, mostly to VSS). In a lit frame S6A rises with N10 (26 mV for
   1.05 V at N10, through M5's finite gain), and the steering nodes of the bits that are on take that
   charge out of N10. Between codes 01111 and 10000 the capacitance on S6A changes by 28 fF, and with
   nominal devices the response at OUT10 reads 1.003 V at code 15 and 1.044 V at code 16 (4.2 %),
   against 1.067 V and 1.074 V (0.6 %) with the DAC's schematic. The trim spreads the samples over about
   four codes, so the code becomes gain spread. With the capacitance on X0 to X4 removed from the
   extraction the step is 0.4 % and the gain spread 0.86 %. The steering should be drawn with each
   switch pair at its sink group, about 1 fF on each X node, which is expected to bring PRNU near 0.78 %.
   Mirror_core, branch_10f, the input stage and the reset clamp, each put back to its schematic, moved
   the gain spread by no more than the 40-sample run's own noise (1.37 to 1.65 %).

Trim DAC steering drawn at its sink groups
   In the previous drawing each bit's fingers, spread over the common-centroid row, met on one track that
   ran to one switch pair, and Magic's extraction (``make pex-trim_dac``, coupling counted on both nets)
   gave 4.1, 8.8, 11.9, 15.6, 12.4 and 10.0 fF on X0 to X4 and XH. The nodes of the bits that are on
   sit on S6A, and the ``lag_trimmed`` row read 1.06 % at code 01111 with DONE high (``signoff sim
   signoff/cenmir.toml lag_trimmed``, every cell extracted). Bits 1 to 4 are now two equal sink groups
   each, one in each half of the row, and every group has its own switch to S, switch to D and dummy
   placed over it. The three share their diffusions, so a steering node is one contact between two
   gates, strapped to its group's drains. The ten steering nodes extract at 0.6 to 1.3 fF, S at 8.9 fF
   (5.3 fF before) and D at 6.2 fF (12.7 fF before), and the same run reads 0.12 % at code 01111 with
   DONE high. The VBN stack moved into a column beside the row, and P takes the top track of its
   bundle behind a VSS shield, so P to VB fell from 5.0 to 0.4 fF. The cell's own DNL row reads
   0.27 LSB over 10 mismatch samples (``signoff run signoff/trim_dac.toml``, extracted). The ``trim``
   bench's PRNU reads 0.92 % over 40 samples with the new drawing and 1.49 % with the previous one, the
   reset clamp repaired in both (``signoff sim signoff/cenmir.toml trim --samples 40``, extracted).

   The ``dac`` bench's window row now reads 0.130, 0.236 and 0.051 LSB at tt, ss_cold and ff_hot
   (``signoff sim signoff/cenmir.toml dac --corner tt,ss_cold,ff_hot``, extracted), against 0.077, 0.159
   and 0.098 LSB with the previous drawing and 0.152, 0.230 and 0.045 LSB with the schematic (the
   bench's deck in ngspice outside signoff). At tt and ss_cold the figure is the tail of the first
   full-scale step, when every steering node moves from D to S and the sinks' gate-drain capacitance
   kicks VB. In the previous drawing B0 kicked P through 0.17 fF, and P's recovery through M7 offset
   part of that tail. With that one capacitor removed from its extraction the deck reads 0.096 LSB at
   tt. A first cut of the new drawing whose steering gates crossed P's track read 0.055, 0.130 and
   0.153 LSB, so such an offset moves with the corner and was not kept. With M9 at 1u instead of 0.5u
   in the new extraction the deck reads 0.082, 0.197 and 0.080 LSB, since D then sits closer to S at
   the full dump current. M9 is unchanged.

Lag at slow silicon, 3.0 V and 85 C
-----------------------------------

Lag of a trimmed pixel after a bright frame
   At slow silicon, 3.0 V, 85 C and wcs passives, with the code that a dark search finds there and DONE
   high (10001), the lag after 30 uA on the second half of a frame read 1.33 % at a 20 ps step (the
   ``lag`` deck with that code held, every cell extracted). The ``lag`` bench holds 10000 with DONE low
   and steps up to 0.5 ns, which reads this case lower, and neither the sign-off corners nor the
   crossings held it. On the schematic GP and PD ended the 3 ns reset 2.9 and 1.4 mV short of their
   levels after a dark frame. PD settled with a time constant of about 0.7 ns, set by the PD replica's
   source resistance at 3 IBIAS in series with MPS on PD's 211 fF, and GP followed through MCG. The ``lag_trimmed``
   bench now runs a dark search and then the ``lag`` bench's frames with the code found, at a 20 ps step,
   and its row holds that corner. ``make crossings`` runs it as the crossing ss_hot_low.

Reset clamp replicas at 9 and 24 IBIAS
   The PD replica carries 9 IBIAS (MPR 216u) and the GP replica 24 IBIAS (MGR 44.8u), each at the
   density of the device that it copies, MPS is 3u and MGS 3.3u. On the schematic at that corner (code
   10001 with DONE high, 20 ps), twice the PD replica brought the 30 uA lag from 1.50 to 0.81 %, a 4u MPS
   alone to 1.40 %, and both replicas with both switches widened to 0.23 %. Sinks of 1 um at these
   currents kicked VBN by 143 mV at each reset, which settled over several frames, and the ``lag`` bench
   read 0.59 to 0.74 % at 50 Mfps on the schematic. The sinks are 0.5 um long at half the width, which
   reads 0.13 to 0.36 % there. A short sink carries about 20 %
   more than its share with the unit's degeneration, so RGI is 2.2 um and RPI 5 um, which give 24.8 and
   9.7 IBIAS at tt. MGS's channel charge at the release sets how much of the clamp's release reaches N10
   (+3.0 LSB with 2u and -0.7 LSB with 4u, clamp bench, schematic), and at 3.3u the release and the
   clamp's gate level stay where M6A's excess was sized (-52, -45 and -57 mV at tt, ss_cold and ff_hot,
   ``signoff sim signoff/input_stage.toml clamp``, extracted). With the clamp repaired the search at that
   corner finds 01111, where the trim DAC's steering nodes still gave 1.06 % (entry above).

Lag bench's figure after the clamp repair
   With every cell extracted the ``lag`` bench now reads 0.51 to 0.65 % at 20 Mfps, against 0.24 to
   0.37 % before the repair, and the dark frames after a bright frame sit lower than the dark reference,
   where the clamp's residual had left them higher. With the bias cell as a schematic the bench reads
   0.62, 0.56 and 0.71 % at tt, ss_cold and ff_hot, and with an ideal 200 pF on VBNC 0.23, 0.18 and
   0.39 %. A bright frame moves VBNC through the branch cascodes by a few millivolts, and the bias cell
   restores it over the next frame. Before the repair the clamp's residual, of the other sign, hid most of
   that term. A stiffer VBNC (more than MCBN's 0.25 pF, or a lower-impedance line) is the remedy and is
   not built.

Costs of the stronger clamp
   The figures are from ``signoff sim`` runs with every cell extracted, at revision 0046930 (the trim
   DAC's steering redrawn). Power at tt rose from 221 to 246 uW at 20 Mfps and from 694 to 854 uW at
   50 Mfps, where the replicas' 33 IBIAS (495 uA at 15 uA) flow for a fifth of the frame. The 0.5 um sinks
   carry about 6 % less at 85 C than at 27 C, against 2 % for 1 um ones, so the dark level in the
   ``frames`` bench's first frame falls 22 mV from 27 to 85 C at tt, where it rose 8 mV with the earlier
   clamp. The hot residual after a 27 C trim reads 928 mV2 over 40 samples (1703 mV2 before, with the
   earlier DAC drawing). MGK now carries 24 IBIAS, so the dark level moves more with a steady
   VDD offset at tt (``supply`` bench, -0.173 V/V against -0.114 V/V before). A dark pixel on the same
   bias lines as a bright one moves 8.4 mV after the bright frame at tt (``neighbor`` bench, 6.9 mV
   before). At 50 Mfps OUT10's steps grow 12 to 16 % over the ``swing`` ramp with the clamp drawn,
   against 10 % with its schematic and about 8 % with the earlier clamp, so that row, which was already
   missed at ss_cold, reads 0.156 V at tt (pending list). Its figure flips with small changes: at tt it
   reads 1.250 V with the clamp's schematic and 1.245 V with the drawn clamp's 7.6 fF on RSTB taken out
   of its extraction, but 0.214 V with only RSTB's 3.9 fF to GR taken out and 0.051 and 0.272 V with the
   RST inverter at twice and three times its width. Holding VCG or VBN on an ideal 200 pF leaves it
   unchanged.
