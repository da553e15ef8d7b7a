# CENMIR

CENMIR is a current-mirroring-integration pixel front end with single-shot HDR, for the pixel tier of a
burst image sensor that records at 20 Mfps. It is built on IHP SG13G2 with the 3.3 V thick-oxide devices.
The photocurrent, plus an injected bias current, is copied by a cascoded PMOS mirror into integration
branches of 10, 50 and 100 fF, so one exposure gives three conversion gains. Each branch withdraws the
bias current again through a matched NMOS mirror. The 10 fF branch carries a 5-bit current trim DAC and a
half-LSB cell, which a successive-approximation search sets over ten dark frames, using an in-pixel
StrongARM comparator that compares the buffered 10 fF output with the buffered reset level. While the
reset is asserted, a clamp holds the mirror gate and the photodiode node at local replicas of their dark
levels, so a frame bright enough to use the HDR branches leaves no charge for the next one.

```
                         VDD
                          |
  +-----------------------+------ mirror_core, PMOS half ----------------------+
  |  M9 (diode)          M10a            M10b (1/4)        M10c (1/4)          |  gate GP
  +----+------------------+----------------+-----------------+-----------------+
       |                  |                |                 |
  input_stage         branch_10f       branch_50f        branch_100f
  M7, MCG, M3            N10              N50               N100        (M8, M5 cascodes, cap_cmim,
       |                  |                |                 |           reset switch to VRST)
       PD                S6A <-- trim_dac  |                 |
       |                  |                |                 |
  +----+------------------+----------------+-----------------+-----------------+
  |  M2 (injection)      M6a             M6b (1/4)         M6c (1/4)           |  gate VBN
  +-----------------------+------ mirror_core, NMOS half ----------------------+
                          |
                         VSS

  N10  -- follower -- OUT10 --+          (followers' bodies on their outputs, each in an isolbox)
  VRST -- follower -- OUTR  --+-- strongarm -- level_down -- DECISION (1.2 V)
  N50  -- follower -- OUT50
  N100 -- follower -- OUT100
  CODE[4:0], DONE (1.2 V) -- level_up x6 -- trim_dac
  RST -- reset_clamp -- GP to a replica of M9, PD to a replica of MCG (replicas on only during RST)
  IBIAS -- bias -- VBN, VBNC, VBPC, VCG, VBF
```

The photodiode at PD is a bench model (a PWL photocurrent beside a 150 fF kit junction), since the kit
has none.

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 3.3 V (3.0 to 3.6 V) | pixel, followers, comparator, shifters |
| VDDD | supply | 1.2 V (1.08 to 1.32 V) | trim logic and the low side of the shifters |
| VSS | supply | 0 V | |
| IBIAS | input | 6 uA into the IP at 20 Mfps (2.5 uA at 10 Mfps, 15 uA at 50 Mfps) | bandwidth, noise and power, and the trim LSB (IBIAS/250) |
| VRST | input | 1.1 V | reset level of every branch and input of the reference follower, driven through at most 200 ohm per pixel (the benches' source); after a saturating frame each pixel returns its branches' charge into VRST during the reset, so a line shared by pixels that reset together needs a driver that much stiffer |
| PD | input | photodiode cathode | |
| RST | input | 3.3 V, 3 ns at each frame start | resets the integration nodes and clamps GP and PD |
| STROBE | input | 3.3 V, rising 3 ns before the frame ends, in trim frames only | comparator decision |
| CODE[4:0], DONE | input | 1.2 V | trim code and the half-LSB cell, from trim_sar |
| OUT10, OUT50, OUT100 | output | analog | buffered branch outputs |
| OUTR | output | analog | buffered reset level, the dark reference |
| DECISION | output | 1.2 V | high when OUT10 is above OUTR at the strobe |

`trim_sar` (rtl/trim_sar.sv) takes FCLK, RST_N, TRIM and DECISION and gives CODE[4:0] and DONE. A
rising TRIM starts a search at the next FCLK edge. Each trial takes two frames and tries one bit from
the mid code 10000 down. The code set at an FCLK edge settles through the rest of that frame, a settle
frame whose decision is ignored, and the decision of the next frame, the compare frame, keeps the bit
while DECISION is high. A search is ten dark frames, and DONE switches the half-LSB cell on from the
eleventh.

STROBE is needed only during a search. In imaging frames it stays low, so the comparator draws only
leakage and kicks neither OUT10 nor OUTR. Each strobe lifts both outputs for its 1.9 ns (OUTR by 0.32 V
at tt and 0.37 V at ff_hot in the `frames` bench), so an output is always sampled before STROBE.

## Frame timing

Every bench takes these times from `benches/timing.spice`, at the specification's 20 Mfps unless a
frame-rate mode is chosen.

| Signal | Rises at | Width | Edges | Function |
| --- | --- | --- | --- | --- |
| RST | 0 ns | 3 ns | 0.2 ns | resets the integration nodes and clamps GP and PD; integration runs from 3 ns to STROBE (44 ns) |
| STROBE | 47.0 ns, trim frames only | 1.9 ns | 0.2 ns | comparator decision; OUT10 less OUTR is read here |
| FCLK (VDDD) | 51.0 ns at trim_sar's registers, 1 ns into the next frame | 2.1 ns | 0.1 ns | trim_sar takes the decision of the frame that ended; the code that it sets must settle 1 ns before the next frame's reset ends (102 ns) |

FCLK's time is the edge at trim_sar's registers. The routed block's clock tree takes about 0.35 ns at
the slow corner, so the column drives the FCLK pin that much earlier. The decision must reach
trim_sar's flop 0.22 ns (its setup in the kit's slow library at 1.08 V) plus 0.2 ns of margin before
FCLK, and the code path (clock to Q 0.34 ns, level_up, and 0.65 ns of DAC settling) must end 1 ns
before the reset of the compare frame ends. Both are rows at every corner. The routed block is held
to the same frame by the flow's own timing, with the code outputs on a two-cycle path (see the
results).

The frame-rate modes scale IBIAS with the frame rate, which keeps the conversion gain, the dark
spread and the trim LSB in volts about where they are. Each mode keeps STROBE 3 ns before the frame
ends and FCLK 1 ns into the next frame. The 50 Mfps reset is 4 ns rather than a scaled 1.2 ns, chosen
from lag runs with the earlier reset clamp, which needed about 3 ns to restore GP and PD after a bright
frame (design notes), so its integration window is 13 ns.

| Mode | Frame | RST width | STROBE | FCLK | IBIAS |
| --- | --- | --- | --- | --- | --- |
| 10 Mfps | 100 ns | 6 ns | 97 ns | 101 ns | 2.5 uA |
| 20 Mfps | 50 ns | 3 ns | 47 ns | 51 ns | 6 uA |
| 50 Mfps | 20 ns | 4 ns | 17 ns | 21 ns | 15 uA |

## Results

Every figure below is from the `signoff run` that `make test` made in a clean clone at revision 65119bd,
unless a row names another run. The pixel's configuration (`signoff/cenmir.toml`) ended in SIGNOFF OPEN,
open only on the two 50 Mfps rows listed in `signoff/pending`. Every drawn cell's own configuration ended
in SIGNOFF PASS except the follower's, which ended in SIGNOFF OPEN on its LVS (see Drawn cells).
The datasheet (`doc/datasheet.rst`) gives the same figures with the model's parameters and the plots.
Every leaf cell is drawn, and the pixel benches simulate each one extracted (capacitance only, by
signoff's Magic extraction, and for the follower Magic's netlist with the isolbox that the kit's KLayout
deck finds); this view is named "cells extracted" below. The estimated wire loads between
cells in `spice/pixel.spice` stay until the pixel's floorplan is drawn. The corners are tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C, passives wcs) and ff_hot (3.6 V, 85 C, passives bcs). Mismatch rows use 40
fixed-seed samples at tt. The noise figure is an estimate from .noise.

| Row of the specification | Limit | View | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Function: light signal at OUT10, smaller of frames 2 and 4 less dark frame 1 (`frames.light10_v`) | at least 0.8 V | cells extracted | 1.544 V | 1.418 V | 1.607 V |
| Conversion gain of the 10 fF branch at its node (`gain.cg10_uv`) | at least 7 uV/e- | cells extracted | 9.52 | 8.93 | 10.06 |
| The same at OUT10, printed (`gain.cg10_out_uv`) | | cells extracted | 8.97 | 8.44 | 9.38 |
| Linear output swing at OUT10 (`swing.linear10_v`) | at least 1.0 V | cells extracted | 1.625 V | 1.364 V | 1.801 V |
| Lag into the frame after a saturating frame, worse of 2 uA and 30 uA of light (`lag.lag10_pct`) | at most 1 % | cells extracted | 0.57 % | 0.51 % | 0.65 % |
| Dark residual after trim, mean square over 40 samples (`trim.residual2_mv2`) | at most 900 mV2 | cells extracted | 313 mV2 (17.7 mV rms) | | |
| Dark residual before trim, printed (`trim.untrimmed2_mv2`) | | cells extracted | 60450 mV2 (246 mV rms) | | |
| Signed mean of the trimmed residual (`trim.residual_mv`) | | cells extracted | -3.02 mV | | |
| Samples whose final code is 00000 or 11111 (`trim.at_rail`) | | cells extracted | 0 of 40 | | |
| Stretch: mean less and plus 3 sigma of the offset found, as a share of the 16 LSB half range (`trim.spread_share`) | within 0.94 | cells extracted | -0.85 to +0.85 | | |
| PRNU of the 10 fF branch over 40 samples (`trim.response10_v`) | at most 2 % | cells extracted | 0.92 % | | |
| Input-referred noise, estimate from .noise (`noise.input_e`) | at most 1500 e- rms | cells extracted | 1272 e- rms | | |
| Power of the pixel with buffers and comparator, strobed every frame (`frames.power_uw`) | at most 300 uW | cells extracted | 246 uW | | |
| Stretch: dark residual at 85 C after a trim at 27 C (`trim.hot_residual2_mv2`) | at most 2500 mV2 | cells extracted | 928 mV2 (30.5 mV rms) | | |
| Python model against the transistors on the 10 fF conversion gain (`model.cg_error_pct`) | at most 5 % | model, cells extracted | 0.70 % | 0.48 % | 1.30 % |
| Failures of the trim logic's self-checking bench (`logic.failures`) | 0 | RTL | 0 of 8304 checks | | |
| Unknown outputs after reset in Icarus (`logic.unknown_outputs`) | 0 | RTL | 0 of 19 checks | | |
| Routing and antenna violations of trim_sar after the stock flow (`flow.violations`) | 0 | routed | 0 | | |
| Worst setup slack, slow and fast corners, 5 % derate (`flow.setup_slack_ns`) | at least 0 | routed | 1.795 ns (slow) | | |
| Worst hold slack, slow and fast corners, 5 % derate (`flow.hold_slack_ns`) | at least 0 | routed | 0.179 ns (fast) | | |

Each output follower is an NMOS source follower whose transistor sits in the kit's isolbox (an isolated
p-well over nBuLay, ringed by an n-well on VDD) with its body on its source, so its gain is 0.974 at every
corner and moves by about 0.3 % over the branch node's span. With the body at VSS the gain rose from 0.82
to 0.86 over the ramp, and the linear swing at ff_hot fell to 0.647 V once every cell was drawn (design
notes). The swing bench runs at a 0.1 ns time step, because at 0.5 ns its frame steps carried about 2 % of
numerical jitter.

The lag row holds after frames of up to 30 uA on the second half of a frame, near the top of OUT100's
range. Brighter frames can leave more lag than the row allows. In the `lag` bench at the mid code
(`signoff sim signoff/cenmir.toml lag --at ibright=...` at revision 0046930, cells extracted), 40 and
50 uA leave at most 0.66 % at every corner, 60 uA leaves 1.23 % at ss_cold, and 80 uA leaves 2.6, 4.4
and 1.6 % at tt, ss_cold and ff_hot. The reset clamp's replicas carry 24 IBIAS (GP) and 9 IBIAS (PD)
while RST is high, so GP and PD return to their dark levels within the 3 ns reset even at slow silicon,
3.0 V and 85 C (the `lag_trimmed` row), and the row's figure is mostly VBNC, which a bright frame moves
through the branch cascodes and the bias cell restores over the next frame (design notes).

The model row compares the model bench's prediction from block runs with the same bench's run of the
`gain` case on the whole pixel. The logic rows are from Icarus runs of the RTL, and the flow rows from
trim_sar routed by the stock OpenROAD flow, each run once, since the flow times its own slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners.

The rows of the project's own configuration that gate CI:

| Row | Limit | View | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| OUT50 less OUTR in a frame that fills the 50 fF branch, less dark (`hdr.signal50_v`) | at least 0.8 V | cells extracted | 1.505 V | 1.368 V | 1.624 V |
| OUT100 less OUTR near the top of the 100 fF branch's span, less dark (`hdr.signal100_v`) | at least 0.8 V | cells extracted | 1.389 V | 1.238 V | 1.527 V |
| Trim search with 5 LSB of dark current, no mismatch: final code (`trim_corner.code`) | 19 to 23 | cells extracted | 21 | 20 | 21 |
| Its dark residual (`trim_corner.residual_lsb`) | at most 1 LSB | cells extracted | 0.52 LSB | 0.15 LSB | 0.01 LSB |
| Decision path slack in the pixel (`trim_corner.decision_slack_ns`) | at least 0 | cells extracted | 2.35 ns | 1.99 ns | 2.32 ns |
| Code path slack, to the compare frame's reset (`trim_corner.code_slack_ns`) | at least 0 | cells extracted | 48.99 ns | 48.68 ns | 49.02 ns |
| Lag of a pixel trimmed by a dark search without mismatch, worse of 2 uA and 30 uA, 20 ps step, at slow silicon, 3.0 V, 85 C and wcs passives (`lag_trimmed.lag10_pct`) | at most 1 % | cells extracted | | 0.12 % at 85 C | |

The frame-rate modes run the specification's rows at their own frame timing and IBIAS. Rows met
gate CI, and the two rows missed at 50 Mfps, its linear swing and its power, are listed in
`signoff/pending`. The 50 Mfps mode runs a 4 ns reset.

| Row (cells extracted) | Limit | 10 Mfps tt | ss_cold | ff_hot | 50 Mfps tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Function (`frames.light10_v`) | at least 0.8 V | 1.723 V | 1.571 V | 1.833 V | 0.848 V | 0.813 V | 0.835 V |
| Conversion gain (`gain.cg10_uv`) | at least 7 uV/e- | 9.66 | 9.05 | 10.31 | 8.32 | 7.89 | 8.55 |
| Linear swing (`swing.linear10_v`) | at least 1.0 V | 1.639 V | 1.447 V | 1.830 V | **0.156 V** | **0.047 V** | 1.433 V |
| Lag, worse of the two cases scaled to the frame (`lag.lag10_pct`) | at most 1 % | 0.28 % | 0.29 % | 0.29 % | 0.30 % | 0.35 % | 0.26 % |
| Lag of OUT50 and OUT100, printed | | 0.003 %, 0.001 % | 0.002 %, 0.001 % | 0.006 %, 0.005 % | 0.000 %, 0.004 % | 0.006 %, 0.013 % | 0.004 %, 0.012 % |
| Noise estimate (`noise.input_e`) | at most 1500 e- rms | 1420 | | | 891 | | |
| Power, strobed every frame (`frames.power_uw`) | at most 300 uW | 138 uW | | | **854 uW** | | |
| Power in an imaging frame lit on its second half, STROBE held low, printed | | 120 uW | | | 746 uW | | |
| Trim search residual (`trim_corner.residual_lsb`) | at most 1 LSB | 0.41 | 0.41 | 0.48 | 0.33 | 0.52 | 0.08 |
| Its null in codes, printed | | 23.1 | 22.1 | 24.0 | 20.2 | 19.0 | 24.4 |

A code found at 20 Mfps leaves 152 mV rms (`trim.residual10_mv2`, 23111 mV2) at 10 Mfps and 64 mV rms
(4099 mV2) at 50 Mfps over the 40 samples, so each mode is trimmed in that mode.

Printed figures:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Power in an imaging frame lit by 1.55 uA on its second half, STROBE held low (`frames.imaging_power_uw`) | 208 uW | 176 uW | 237 uW |
| OUT100 gain ratio between full and half light (`hdr.ratio100`) | 2.02 | 1.98 | 2.07 |
| Mid-code dark offset at OUT10 in the first frame after the operating point (`frames.dark_offset_mv`) | +29.4 mV | +17.2 mV | +60.7 mV |
| The same in the next dark frame (`lag` bench's dark reference) | +32.3 mV | +11.4 mV | +70.1 mV |
| Dark pixel's shift after a 30 uA frame of a pixel on the same bias lines (`neighbor.after_mv`) | 8.4 mV | 5.2 mV | 8.2 mV |
| The same during the bright frame (`neighbor.during_mv`) | 17.5 mV | 16.3 mV | 19.3 mV |
| Device area of one pixel, bias cell apart, the four isolboxes' outlines included (`area.pixel_um2`), stretch row at 1500 um2 | 1874 um2 | | |
| The drawn cells' bounding boxes, each counted as often as the pixel holds it, bias apart (`area.drawn_cells_um2`) | 11263 um2 | | |
| Lag of the trimmed pixel after 40 uA on the second half of a frame, at slow silicon, 3.0 V, 85 C (`lag_trimmed.lag10_beyond_pct`) | | 0.59 % | |
| Bias cell, printed apart (`bias.bias_power_uw`, IBIAS included) | 43.3 uW | 39.4 uW | 47.0 uW |
| Dark OUT10 less OUTR per volt of a steady VDD offset (`supply.dark_vv`) | -0.173 V/V | -0.159 V/V | -0.141 V/V |
| The same with RST's high level moved with VDD (`supply.dark_rst_vv`) | -0.012 V/V | -0.028 V/V | 0.029 V/V |
| The same in the frame of a 30 mV VDD step during integration (`supply.step_frame_vv`) | 1.54 V/V | 1.48 V/V | 1.57 V/V |
| The same in the frame after the step (`supply.step_next_vv`) | -0.214 V/V | -0.172 V/V | -0.270 V/V |

The mid-code dark offset reads +11 to +70 mV (0.2 to 1.2 LSB) in a dark frame after the first. The
body-tied followers' release of OUT10 couples into N10 through M1's gate-to-body capacitance, which
raises it most at ff_hot. The trim absorbs it, and the budget of 1 LSB, missed at ff_hot, is listed in
`signoff/pending`. The supply figures come from the `supply` bench (a dark pixel at the mid code), whose
paths are traced in the design notes: the trim DAC's P to VB coupling in the frames after a step, and the
GP replica's release level, which tracks VDD less RST, when settled.

## Drawn cells

Each leaf cell is drawn by a KLayout script of its own in `layout/` from its netlist, with the kit's
PCells, and has a configuration of its own in `signoff/` (kind analog) with one row on that cell alone.
Each has no DRC error in the kit's KLayout deck and matches its schematic in signoff's LVS, except the
follower, whose isolbox signoff's LVS can't read. The kit's KLayout deck (`make lvs-follower`) matches the
follower's devices and nets but for the isolbox's tub, which that deck leaves on a net of its own, and the
follower is simulated from Magic's netlist with the isolbox that the deck finds (`build/isolbox`). Its LVS
stands open in `signoff/pending`. The figures are from the same clean-clone run, on each cell's extracted
layout.

| Cell | Size | Matching | Own row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| mirror_core | 46.2 x 32.8 um | M9/M10A and M2/M6A in common centroid, dummies | M6A's excess over M10A, -3 to 45 nA | 20.9 nA | 22.3 nA | 19.5 nA |
| input_stage, reset_clamp | 31.0 x 55.6 um, 31.6 x 46.7 um | MGR and MPR in the form of M9 and MCG | GP clamped less its dark level, -69 to -29 mV | -52.4 mV | -44.7 mV | -57.2 mV |
| branch_10f | 9.5 x 12.0 um | shared N drain of M8 and M5, MIM beside a short N bar | node capacitance, at most 21 fF | 16.1 fF | 17.2 fF | 15.0 fF |
| branch_50f | 11.9 x 10.5 um | as its schematic | node capacitance, at most 89 fF | 55.5 fF | 60.6 fF | 50.5 fF |
| branch_100f | 14.3 x 11.0 um | as its schematic | node capacitance, at most 156 fF | 106.5 fF | 116.9 fF | 96.4 fF |
| follower | 12.1 x 8.5 um | one cell for all four outputs, M1 alone in its isolbox | gain at least 0.95, and its spread from the reset level to 2.6 V at most 1 % | 0.974, 0.27 % | 0.974, 0.29 % | 0.974, 0.30 % |
| trim_dac | 68.8 x 59.1 um | unit fingers in one row about bit 0, each bit's centroid at the centre, dummies, and bits 1 to 4 in two groups each with their switch pair over the group | DNL over 10 mismatch samples, at most 0.5 LSB | 0.27 LSB | | |
| strongarm | 24.0 x 38.1 um | input pair and latch halves in ABBA, mirror-image wiring | wrong decisions of 9 at 5 mV, 0 | 0 | 0 | 0 |
| level_up | 10.1 x 11.7 um | as its schematic | delay into one DAC bit, at most 2 ns (0 to 85 C) | 0.88 ns | 1.21 ns | 0.69 ns |
| level_down | 4.7 x 9.2 um | as its schematic | delay, at most 2.5 ns (0 to 85 C) | 0.22 ns | 0.41 ns | 0.15 ns |
| bias | 43.2 x 37.3 um | as its schematic | unit current, 5.7 to 6.3 uA | 5.96 uA | 5.96 uA | 5.97 uA |

The drawn cells are shown side by side in `doc/drawn_cells.png`, and mirror_core alone in
`doc/mirror_core_layout.png`.

Eight planted faults are caught, each a patch in `tests/faults` that signoff applies to a copy: a
floating dummy gate in mirror_core's layout (LVS), M10A drawn with one finger's width (the conversion gain
row), R6A drawn at R2's length, which moves the model's sink ratio and dark offset and the trim search's
null (the `trim_corner` code row), a trim search that takes each decision from the previous trial's
compare frame, two FCLK edges late (the `trim_corner` code row), DONE raised during the last trial (the
logic bench's failure count), branch_10f's MIM cap drawn 3.16 um a side instead of 2.53 um (its node
capacitance row), the trim DAC's half cell drawn without the jumper on its series node (LVS), and the
reset clamp's PD replica drawn with sixteen of its eighteen fingers (LVS).

Rows not met, stretch figures missed and parts not built yet are listed in `signoff/pending`. The
crossings of the specification's ranges are recorded in `doc/crossings.rst`.

## Build and test

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE, Verilator,
Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, Magic, Python 3
(with matplotlib for the plots and klayout for the area bench), and the `signoff` command, which is the project's sign-off. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it runs |
| --- | --- |
| `make test` | netlists, the Verilator model and every drawn cell, the unit tests, `signoff run` on `signoff/cenmir.toml` and on each drawn cell's own configuration, then prints `signoff/pending` |
| `make sim CORNER=tt` | the six-frame `frames` bench at one corner |
| `make corners` | the `frames`, `gain`, `swing`, `lag` and `trim_corner` benches at the three corners |
| `make mc SEEDS=40` | the `trim` bench over that many mismatch samples at tt |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make layout drc lvs pex` | draws every cell that has a script in `layout/` from its netlist, checks each with the kit's KLayout DRC (one thread, no density) and LVS decks, and extracts its capacitance with Magic (`make drc-CELL` and so on for one cell) |
| `make picture` | redraws `doc/mirror_core_layout.png` and `doc/drawn_cells.png` from the GDS |
| `make crossings` | the pixel and block benches at the crossings of the specification's ranges (see the crossings record), outside CI |
| `make modes` | the `frames`, `gain`, `swing`, `lag` and `trim_corner` benches at the three corners and `noise` at tt, at 10 and 50 Mfps, into build/modes |
| `make model CORNER=tt` | the `model` bench at one corner: its block runs, the fit and the transistor gain case |
| `make records` | the model's longer records at tt from 20 mismatch samples of the `model` and `comparator` benches: dark maps of a 32 x 32 array before and after trim, and the HDR transfer curve, drawn into `doc/plots` |
| `make logic` | the trim logic's self-checking bench around the model and its reset test, in Icarus, into build/logic |
| `make flow` | trim_sar through the stock OpenROAD flow for ihp-sg13g2 into build/flow, then the routed netlist against the RTL in Icarus, the routing and antenna violations and the worst setup and hold slack at the slow and fast corners |
| `make plots` | the `frames`, `swing`, `lag`, `trim_corner` and `trim` benches into build/plots, then the datasheet's plots in `doc/plots` |

`.ci/run` installs the system packages and Python packages that the project uses and runs `make test`.

## Layout of the sources

| Folder | Contents |
| --- | --- |
| cells | leaf cells as xschem schematics, netlisted into build/netlist by the Makefile |
| spice | the levels above them: `pixel` and `cenmir` |
| rtl | `trim_sar` in SystemVerilog |
| benches | ngspice benches, the frame timing and operating point of each frame-rate mode, the photodiode model, the trim and model command benches, each drawn cell's own bench, the d_cosim wrapper, and the trim logic's testbenches |
| cenmir | the pixel model and its records, the trim logic bench's driver, measurement code for the swing, noise, trim and area benches, and the netlist reader of the layout |
| flow | trim_sar's configuration, constraints and script for the stock OpenROAD flow, and its routed-netlist testbench |
| layout | one KLayout script a drawn cell, the drawing modules that they share (`draw`, `branch`, `shifter`, `bands`), the Magic extraction and the picture script |
| signoff | the pixel's configuration and its parts, each drawn cell's own configuration, the locked limits, the crossings corners and the pending list |
| tests | unit tests, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | datasheet, architecture changes, design review table, port note, design notes, crossings record, trim logic bench, the plots script and its plots, and the layout pictures |
