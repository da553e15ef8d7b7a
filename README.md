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

  N10  -- follower -- OUT10 --+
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
| VRST | input | 1.1 V | reset level of every branch and input of the reference follower |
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
leakage and kicks neither OUT10 nor OUTR. Each strobe lifts both outputs by about 0.44 V for its
1.9 ns, so an output is always sampled before STROBE.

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
ends and FCLK 1 ns into the next frame.

| Mode | Frame | RST width | STROBE | FCLK | IBIAS |
| --- | --- | --- | --- | --- | --- |
| 10 Mfps | 100 ns | 6 ns | 97 ns | 101 ns | 2.5 uA |
| 20 Mfps | 50 ns | 3 ns | 47 ns | 51 ns | 6 uA |
| 50 Mfps | 20 ns | 1.2 ns | 17 ns | 21 ns | 15 uA |

## Results

Every figure below is from the `signoff run signoff/cenmir.toml` that `make test` made in a clean
clone at revision f36b603, which ended in SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) gives the
same figures with the model's parameters and the plots. The pixel benches simulate the extracted mirror_core (`signoff/mirror_core.toml`
draws, checks and extracts it) and the schematics of every other cell, with junction areas and estimated
wire loads; this view is named "core extracted" below. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V,
0 C, passives wcs) and ff_hot (3.6 V, 85 C, passives bcs). Mismatch rows use 40 fixed-seed samples at tt.
The noise figure is an estimate from .noise.

| Row of the specification | Limit | View | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Function: light signal at OUT10, smaller of frames 2 and 4 less dark frame 1 (`frames.light10_v`) | at least 0.8 V | core extracted | 1.330 V | 1.221 V | 1.394 V |
| Conversion gain of the 10 fF branch at its node (`gain.cg10_uv`) | at least 7 uV/e- | core extracted | 9.12 | 8.53 | 9.68 |
| The same at OUT10, printed (`gain.cg10_out_uv`) | | core extracted | 7.50 | 6.99 | 7.93 |
| Linear output swing at OUT10 (`swing.linear10_v`) | at least 1.0 V | core extracted | 1.390 V | 1.212 V | 1.624 V |
| Lag into the frame after a saturating frame, worse of 2 uA and 30 uA of light (`lag.lag10_pct`) | at most 1 % | core extracted | 0.23 % | 0.25 % | 0.24 % |
| Dark residual after trim, mean square over 40 samples (`trim.residual2_mv2`) | at most 900 mV2 | core extracted | 450 mV2 (21.2 mV rms) | | |
| Dark residual before trim, printed (`trim.untrimmed2_mv2`) | | core extracted | 40590 mV2 (201 mV rms) | | |
| Signed mean of the trimmed residual (`trim.residual_mv`) | | core extracted | +5.1 mV | | |
| Samples whose final code is 00000 or 11111 (`trim.at_rail`) | | core extracted | 1 of 40 | | |
| Stretch: mean less and plus 3 sigma of the offset found, as a share of the 16 LSB half range (`trim.spread_share`) | within 0.94 | core extracted | 0.91 | | |
| PRNU of the 10 fF branch over 40 samples (`trim.response10_v`) | at most 2 % | core extracted | 1.00 % | | |
| Input-referred noise, estimate from .noise (`noise.input_e`) | at most 1500 e- rms | core extracted | 1275 e- rms | | |
| Power of the pixel with buffers and comparator (`frames.power_uw`) | at most 300 uW | core extracted | 209 uW | | |
| Stretch: dark residual at 85 C after a trim at 27 C (`trim.hot_residual2_mv2`) | at most 2500 mV2 | core extracted | 1144 mV2 (33.8 mV rms) | | |
| Python model against the transistors on the 10 fF conversion gain (`model.cg_error_pct`) | at most 5 % | model, core extracted | 1.13 % | 0.41 % | 1.73 % |
| Failures of the trim logic's self-checking bench (`logic.failures`) | 0 | RTL | 0 of 5392 checks | | |
| Unknown outputs after reset in Icarus (`logic.unknown_outputs`) | 0 | RTL | 0 of 17 checks | | |
| Routing and antenna violations of trim_sar after the stock flow (`flow.violations`) | 0 | routed | 0 | | |
| Worst setup slack, slow and fast corners, 5 % derate (`flow.setup_slack_ns`) | at least 0 | routed | 0.006 ns (slow) | | |
| Worst hold slack, slow and fast corners, 5 % derate (`flow.hold_slack_ns`) | at least 0 | routed | 0.113 ns (fast) | | |

The model row compares the model bench's prediction from block runs with the same bench's run of the
`gain` case on the whole pixel. The logic rows are from Icarus runs of the RTL, and the flow rows from
trim_sar routed by the stock OpenROAD flow, each run once, since the flow times its own slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners.

The rows of the project's own configuration that gate CI:

| Row | Limit | View | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| OUT50 less OUTR in a frame that fills the 50 fF branch, less dark (`hdr.signal50_v`) | at least 0.8 V | core extracted | 1.308 V | 1.177 V | 1.426 V |
| OUT100 less OUTR near the top of the 100 fF branch's span, less dark (`hdr.signal100_v`) | at least 0.8 V | core extracted | 1.219 V | 1.076 V | 1.354 V |
| Trim search with 5 LSB of dark current, no mismatch: final code (`trim_corner.code`) | 19 to 23 | core extracted | 20 | 20 | 21 |
| Its dark residual (`trim_corner.residual_lsb`) | at most 1 LSB | core extracted | 0.12 LSB | 0.10 LSB | 0.36 LSB |
| Decision path slack in the pixel (`trim_corner.decision_slack_ns`) | at least 0 | core extracted | 0.69 ns | 0.35 ns | 0.81 ns |
| Code path slack (`trim_corner.code_slack_ns`) | at least 0 | core extracted | 1.13 ns | 0.90 ns | 1.21 ns |

Printed figures:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Lag of OUT50 and OUT100 after 30 uA (`lag.lag50_pct`, `lag.lag100_pct`) | 0.003 %, 0.0003 % | 0.001 %, 0.005 % | 0.018 %, 0.015 % |
| OUT100 gain ratio between full and half light (`hdr.ratio100`) | 2.03 | 1.98 | 2.08 |
| Mid-code dark offset at OUT10 (`frames.dark_offset_mv`) | -2.7 mV | -11.0 mV | +26.5 mV |
| Dark pixel's shift after a 30 uA frame of a pixel on the same bias lines (`neighbor.after_mv`) | 5.6 mV | 5.9 mV | 5.2 mV |
| The same during the bright frame (`neighbor.during_mv`) | 15.8 mV | 16.2 mV | 18.1 mV |
| Device area of one pixel, bias cell apart (`area.pixel_um2`), stretch row at 1500 um2 | 1648 um2 | | |
| Bias cell, printed apart (`bias.bias_power_uw`, IBIAS included) | 43.3 uW | 39.4 uW | 47.1 uW |

The drawn mirror_core (46.2 um by 32.8 um, 1518 um2 of cell area) has no DRC error in the kit's KLayout
deck and matches its schematic in signoff's LVS (`signoff run signoff/mirror_core.toml`, which ends in
SIGNOFF PASS). Its layout is shown in `doc/mirror_core_layout.png`.

Five planted faults are caught, each a patch in `tests/faults` that signoff applies to a copy: a
floating dummy gate in the layout (LVS), M10A drawn with one finger's width (the conversion gain row),
R6A drawn at R2's length, which moves the model's sink ratio and dark offset and the trim search's null
(the `trim_corner` code row), a trim search that takes each decision a frame late (the `trim_corner`
code row), and DONE raised during the last trial (the logic bench's failure count).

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
