Design review findings
======================

The plan was given, with the specification alone, to reviewers who had no part in it. They worked
concrete cases through it and reported faults with a failing case each. The table keeps each
finding, its fix and the bench or row that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed half-LSB offset in the subtraction mirror is seen in every trial frame, so the
       search absorbs it and the final error stays between 0 and 1 LSB (LSB/√3, about 35 mV rms
       with comparator offset and noise).
     - high
     - A half-LSB cell in ``trim_dac`` that DONE switches on after the last trial, through a sixth
       ``level_up``.
     - ``trim.residual_mv`` (row ``trim_signed_mean``, signed mean over 40 samples) beside
       ``dark_residual``. The ``logic`` bench (row ``logic_bench``) checks that the cell follows DONE.
   * - R2
     - After a saturated frame the reset pulls N10 down by up to 2.2 V at ff_hot. A 4 uA sink
       slews OUT10 at about 40 mV/ns, past the strobe, and the follower's gate overlap couples
       the fall onto the floating node.
     - high
     - Each branch follower has a 90 uA sink gated by RST.
     - ``follower`` bench (``follower.return_mv`` at every corner) and the ``lag`` row at every
       corner.
   * - R3
     - With equal-size M10b and M10c the gate node reached 50 to 100 fF and both mirror poles sat
       near 1.05 ns at ff_hot, leaving 1.2 to 1.5 % lag.
     - high
     - IBIAS 10 uA, M10b, M10c, M6b and M6c at a quarter size, the gate node budgeted at 45 fF,
       both poles budgeted at ff_hot (0.7 and 0.9 ns). The measured operating point is 8 uA, chosen
       from the IBIAS sweep in the design notes once VCG was decoupled.
     - ``input`` bench (``input.tau_pd_ns``) and ``mirror`` bench (``mirror.tau_gate_ns``) at
       every corner, and the ``lag`` row.
   * - R4
     - A trim range of exactly 3 sigma left one side at 2.2 sigma once 4 LSB of systematic offset
       and the centring were counted.
     - medium
     - The systematic mid-code offset is held within 1 LSB at every corner and the LSB is
       IBIAS/250 (40 nA in the plan, 32 nA at the 8 uA operating point), giving 3.2 sigma.
     - ``trim.at_rail`` (row ``trim_at_rail``), the worst sample of ``dark_residual``, and
       ``frames.dark_offset_mv`` (row ``dark_offset``) at every corner.
   * - R5
     - The function row asked for 1.0 V of light signal at ss_cold, which repeats the swing row
       and fails with a 4 LSB dark offset.
     - medium
     - The function figure subtracts dark frame 1, and its bar is 0.8 V.
     - ``function`` and ``function_tt`` rows, ``linear_swing`` at ss_cold.
   * - R6
     - The trial code must settle inside the 3 ns reset through shifters whose HV pull-downs are
       driven from VDDD, 1.08 V at ss_cold.
     - medium
     - FCLK rises 1 ns after STROBE, and each ``level_up`` has at most 2 ns of delay at ss_cold.
     - ``level_up`` bench (``level_up.delay_ns``) at every corner, and the ``comparator`` bench's
       ``comparator.logic_ns`` (row ``comparator_to_logic``), the other half of the same frame-boundary
       timing, which is missed at ss_cold.
   * - R7
     - Halving IBIAS for 10 Mfps with a 3 ns reset doubles the pole time constants, and lag
       reaches about 3 %.
     - medium
     - A lower IBIAS is used only with a reset longer in proportion.
     - Not covered yet. The lag bench at 10 Mfps comes with the frame-rate modes.
   * - R8
     - Light on the second half of a frame that uses the 50 and 100 fF branches (12 to 30 uA),
       ending on the frame boundary, left charge on PD and GP that returned after the reset: OUT10
       lagged 3.2 to 6 % into the next dark frame against 1 %. The lag bench used only 2 uA.
     - high
     - A ``reset_clamp`` cell holds GP and PD at local replicas of their dark levels during RST, and
       each pixel carries 0.25 pF on VBPC and VBNC (see the architecture changes).
     - The ``lag`` bench's 30 uA case, whose worse figure is the ``lag`` row's, at every corner, with
       OUT50 and OUT100 lag printed.
   * - R9
     - At ss_cold the decision reached the logic 1.25 ns after STROBE, after FCLK, so the search
       used the previous frame's decision while every row passed at tt.
     - high
     - STROBE at 47.0 ns and FCLK at 49.0 ns, from one timing include that every bench reads.
     - ``trim_corner`` rows at every corner. The ``late_decision`` test bug ends at code 24 there.
   * - R10
     - OUT50 and OUT100 were never measured, so a branch that failed to reset or ran out of headroom
       in bright light passed every row.
     - medium
     - An ``hdr`` bench with frames that bring OUT50 and OUT100 near the top of their spans.
     - ``hdr_out50`` and ``hdr_out100`` rows (at least 0.8 V) at every corner, ``hdr_ratio100``
       printed.
   * - R11
     - The noise estimate was 1493 e- against 1500.
     - medium
     - M9, M10a and the quarter devices 1.2u long and IBIAS 6 uA, once the clamp took over lag. The
       clamp's kT/C on PD and GP is added to the estimate.
     - ``input_noise`` row at tt, 1350 e- aimed for.
   * - R12
     - About 3700 um2 of device area, 70 % of it the trim DAC.
     - medium
     - Smaller DAC units and a VCG capacitor sized by measurement (2 pF from 3 pF).
     - ``pixel_area`` stretch row (1500 um2).
   * - R13
     - A clamp to lines shared by a column passes a bright pixel's charge to a dark neighbour, about
       25 times the lag limit with 32 bright pixels.
     - high
     - The clamp references are local to each pixel, so the charge returns into the pixel's own
       replica and supply.
     - ``neighbor`` bench (a bright and a dark pixel on the same bias lines), stretch rows at every
       corner.
   * - R14
     - A later FCLK leaves no timing window at ss_cold.
     - medium
     - STROBE moves earlier. 47.3 ns left -0.025 ns of slack at ss_cold, so 47.0 ns is used.
     - ``trim_corner`` decision and code slack rows, and the comparator bench's slack row.
   * - R15
     - A DAC reference shared by a column drives undegenerated slaves and loses ground tracking.
     - medium
     - The reference stays in the pixel, driven from VBN and returned to the pixel's VSS.
     - ``dark_residual`` and ``pixel_area`` rows.
   * - R16
     - A planted dark current near the mid code does not catch a late search.
     - medium
     - 5 LSB of dark current at PD, so the null sits near 21 and a late search ends at 24.
     - ``trim_corner_code`` (19 to 23) and ``trim_corner_residual`` (at most 1 LSB).
   * - R17
     - 33 slave units of 1u/40u are 88 % of a 1500 um2 budget.
     - medium
     - Slave units at 0.5u/20u with the reference scaled.
     - ``pixel_area`` row and the DAC's DNL over mismatch samples.
   * - R18
     - A saturated N10 kicks VBPC by about 90 mV through M8 at the reset, and VBNC too, and the lines
       recover over tens of nanoseconds.
     - high
     - 0.25 pF of MOS capacitance from VBPC to VDD and from VBNC to VSS in every pixel.
     - ``lag`` bench's bright case and the ``neighbor`` bench.
   * - C1
     - The short GP replica sits 47 to 78 mV from M9's level over the corners, and the PD replica's
       drain on VDD puts PD about 23 mV high, so the clamp spreads the mid-code dark offset over
       -3.4 to +1.7 LSB against the 1 LSB budget, and the trim range falls to about 2.7 sigma at
       the worst corner.
     - medium
     - The GP replica went from 0.45u to 0.6u long, its sinks are copies of the degenerated current
       unit so that they track IBIAS over temperature, and M6a sinks the release share too. The
       offset reads -12 to +27 mV over the corners, within 1 LSB, and the trim range is printed.
     - ``dark_offset`` at every corner, ``trim_range_cover`` over the 40 samples, and the
       ``crossings`` run.
   * - C2
     - With the offset moved by the clamp, the planted 5 LSB dark current can put a corner's null
       near 24, where a late search is no longer caught.
     - low
     - The dark current is set in LSB (5 IBIAS/250), and the nulls are measured at each corner, 20.4
       to 21.1 with the clamp.
     - ``trim_corner_null`` printed at every corner beside the code row.
   * - C3
     - GP settling at ss_cold after a 30 uA frame is marginal when M9 is pushed into triode, and the
       change gave no lag figure after the fix.
     - medium
     - Twice the GP replica current (12 IBIAS), after the crossings found 1.49 % at slow NMOS, fast
       PMOS, 85 C and 3.0 V. The lag bench's bright case runs at every corner and at the crossings.
     - ``lag`` row at every corner, and the ``crossings`` run.
   * - C4
     - If the follower's 90 uA reset sink scaled with IBIAS, it would be 54 uA and too slow.
     - medium
     - The RST sink is a switch gated by RST and does not scale with IBIAS.
     - ``follower`` bench (``follower.return_mv``).
   * - C5
     - The clamp draws about 9 IBIAS during RST, 10.7 uW on average, not the 4 uW first stated.
     - low
     - The architecture changes state the figure.
     - ``power`` row.
   * - C6
     - The added capacitors and clamp devices were not counted against the area budget.
     - low
     - The area bench sums every device of the pixel.
     - ``pixel_area`` row.
   * - R19
     - The held samples sit at the NMOS followers' output levels, 0.34 V dark at ss_cold. A second
       NMOS follower conducts only above about 0.96 V, so the first 0.62 V of OUT10's 1.21 V linear
       swing never reaches the column bus, and at the first switch-over the 50 fF sample carries only
       77 mV, below that floor.
     - high
     - The read follower is a PMOS source follower with its n-well tied to its source. The top of
       OUT10's range (1.55 V at ss_cold) maps to about 2.6 V.
     - A read-range row of the readout bench, from each output's dark level at ss_cold to the top of
       its linear swing. Not built yet (the readout is listed in ``signoff/pending``).
   * - R20
     - A held 50 fF sample meets the read node's own 3 to 7 fF, which still holds the previous read,
       so 5.7 to 12 % of the previous read leaks in, and the read gains of unequal samples differ by
       2.9 to 6.5 %. A saturated 10 fF read adds 0.09 to 0.19 V to a 50 fF read that follows it.
     - high
     - The read node is reset to a fixed level before each read, the three samples of a bank are
       equal, and one sample is read per pixel and frame.
     - Read-gain and previous-read rows of the readout bench, with a saturated read before a dark
       one. Not built yet.
   * - R21
     - A bank that opens before STROBE leaves OUT10 with about 10 fF against OUTR's 103 fF, so the
       comparator's kick lifts OUT10 by about 1.5 V and OUTR by 0.44 V. A tenth of that difference
       counted in the decision is 0.6 to 2.7 LSB, which the search trims into the dark residual.
     - high
     - OUT10 and OUTR carry equal local loads at STROBE, and the trim bench runs with the banks
       switching as in a trim frame.
     - ``dark_residual`` and the ``trim_corner`` rows with the readout in the pixel. Not built yet.
       Imaging frames no longer strobe (``frames.imaging_power_uw``), so the kick now occurs in trim
       frames only.
   * - R22
     - A bank holds only until it tracks again (53 ns at 20 Mfps, 23 ns at 50 Mfps), so three 12 ns
       reads per pixel do not fit, and three reads of a 0.7 pF bus over 1.5 V cost about 208 uW
       against the 91 uW that the power row had left.
     - high
     - The range is chosen in the pixel at the sample instant by two small comparators on OUT10 and
       OUT50 against VTH, one sample is read per pixel and frame, and the readout counts in the
       specification's power row.
     - The ``power`` row with the readout in the pixel, a bus-settling row at 20 and 50 Mfps and a
       gain-select ramp over four decades. Not built yet.
   * - R23
     - In a two-frame search, a search that takes the settle frame's decision uses the trial's own
       code, within 0.24 LSB of settled at ss_cold, so from a null near 20.5 it ends within one code
       of the right one, inside the 19 to 23 code row.
     - medium
     - The planted decision-timing fault takes each decision from the previous trial's compare
       frame, two FCLK edges late. The trim benches print the settle and compare frames' decisions
       side by side (``trim_corner.trial1_settle`` to ``trial5_compare``).
     - ``trim_corner_code`` at every corner under the fault ``late_decision``.
   * - F1
     - With the body-tied followers the top of OUT10's linear range at ss_cold rises from about 1.52 V
       to 1.78 V (1.81 V at 10 Mfps). A PMOS read follower of 20u/0.45u that settles the 0.7 pF bus
       to 1 mV in 10 ns needs 1.04 V of source-gate voltage there, 24 mV more than the supply leaves
       above its 0.2 V current source (54 mV at 10 Mfps). The readout's plan still quotes a 0.34 V
       dark level.
     - medium
     - The read-range row of the readout runs from 0.36 V to 1.81 V at ss_cold in every mode, and the
       read follower is sized to it (30u/0.45u at 70 uA gives 0.93 V).
     - The readout bench's read-range row at ss_cold at 20 and 10 Mfps. Not built yet.
   * - F2
     - The change quoted no swing figure, and the old follower's own bow (0.36 % of span at a 0.66 V
       output span at ff_hot) does not alone explain the 1 % miss, so part of it sits on N10.
     - medium
     - The swing bench was run with every cell extracted, the follower with its isolbox among them.
       N10's steps still grow by about 5 % over the first 1.5 V at ff_hot, spread evenly enough to
       stay within the bound.
     - ``linear_swing`` at tt, ss_cold and ff_hot (1.545, 1.285 and 1.797 V) and at the crossings.
       N10's own deviation is not printed.
   * - F3
     - The four isolboxes (5.48 um by 6.12 um) add 134 um2 that the device-area sum did not count.
     - low
     - The area bench counts each isolbox's outline as a kind of its own.
     - ``pixel_area`` row (stretch) and ``area.drawn_cells_um2``.
   * - L1
     - Slow silicon, 3.0 V, 85 C, trimmed code. The clamp returns GP and PD too slowly, 1.33 % lag
       after 30 uA.
     - high
     - Clamp replicas of 9 and 24 IBIAS, DAC steering redrawn.
     - ``lag_trimmed_hot_low`` row, crossing ss_hot_low.

The findings R19 to R23 come from the review of the second phase of the plan, which was given with
the specification and the landed netlists to one reviewer who had no part in it. R23 is covered
now; R19 to R22 concern the readout toward a column ADC, which is not built yet.

The findings C1 to C6 come from the review of the reset clamp, which was given with the
specification and the changed plan to a reviewer who had no part in it. Its reproduction decks were
not kept in the project. The reviewer also found sound the start of the clamp from its idle state,
the directions of both clamps, the switches' gate drive at 3.0 V, the return of a bright pixel's
charge through its own supply, and the absence of any loop that needs a stability row.

The findings F1 to F3 come from the review of the body-tied followers, which was given with the
specification and the changed plan to one reviewer who had no part in it, after the follower's
schematic had been changed and before the pixel was signed off with it. The reviewer worked the cases
by hand and with decks of its own, which were not kept in the project. It also found sound the
followers' return after a saturated frame within the reset at 20 and 10 Mfps, the p-well junction's
reverse bias in every transient (OUT stays at least 0.5 V below VDD), its leakage at 85 C (18 pA into
OUT), the comparator's input range at the new dark levels, and the absence of any loop or self-biased
node. It estimated the follower's release kick on N10 at 0.3 LSB, which the pixel benches measure in the
design notes (dark offset rose with the body tie).

L1 was found by a bench of the project, not by a reviewer.
