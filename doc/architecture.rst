Architecture changes after the first build
==========================================

This note records the changes to the CENMIR plan that the bright-light lag and the noise margin forced,
and the figures that chose them. Figures are from ``signoff sim`` runs on the schematic with the extracted
mirror_core, unless a line says otherwise. The runs that chose each size are in the design notes.

Reset clamp
-----------

After a frame bright enough to use the 50 and 100 fF branches, the photodiode node PD and the mirror gate
GP hold charge that returns through M9 and M10a once the reset has ended. With 30 uA of light on the
second half of a frame, ending on the frame boundary, OUT10 of the first build lagged 6.0 % of its
saturated swing into the next dark frame at tt, against the specification's 1 %.

A ``reset_clamp`` cell in each pixel holds GP and PD at replicas of their dark levels while RST is high.
It contains two replica branches that carry current only during RST.

.. list-table::
   :header-rows: 1

   * - Node
     - Replica
     - Current during RST
     - Switch
   * - GP
     - diode-connected PMOS at M9's dark current density per unit W/L, 22.4u/0.6u
     - 12 IBIAS, from a copy of 12 current units (6u/1u on 3 um of rppd)
     - PMOS 2u/0.4u, gate from a local RST inverter
   * - PD
     - NMOS follower with its gate on VCG, three times MCG (72u/0.45u)
     - 3 IBIAS, from a copy of 3 current units (1.5u/1u on 12 um of rppd)
     - NMOS 2u/0.45u, gate on RST

The replicas draw about 15 IBIAS (90 uA) during the 3 ns reset and nothing outside it, about 18 uW on
average. The levels track the corner because each replica is a copy of the device that sets its node,
biased from the same IBIAS. A replica's mismatch against its own pixel only moves that pixel's dark level,
which the trim removes.

The GP replica is shorter than M9 (0.6u against 1.2u) so that its own pole is far faster than the gate
node's, since no width makes a replica of M9's length faster than M9. Its level then differs from M9's by
a few tens of millivolts, and the release of that difference is part of every frame's dark level. M6a
sinks that share of the current too, and the mid-code dark offset stays within about 30 mV of zero over
the corners. The replica is denser than a plain copy, so its level sits a little
below GP's and the release kicks N10 up rather than down. A downward kick took N10 below the range where
the 10 fF branch's NMOS cascode stays saturated.

Every reference of the clamp is local to the pixel, so a bright pixel returns its charge into its own
replica and supply, not into a line shared by a column. The replica sinks are degenerated like the
current unit, so their currents track IBIAS over temperature, but with short gates, because a large gate
on VBN was kicked by 0.19 V when the sinks switched on.

The clamp has a cost in steady light. Every reset returns GP and PD to their dark levels, so the charge
that moves them to their lit levels is taken from each frame's signal, and the PD replica couples the
reset onto VCG in proportion to the light. VCG therefore keeps 2 pF in each pixel.

No block is a feedback amplifier or a self-biased circuit after this change. The replicas are diodes and
followers biased from IBIAS, so no stability or start-up row applies.

Cascode bias lines
------------------

A saturated N10 rises to about 3.2 V and the reset then pulls it down by about 2 V, which kicks VBPC
through M8 and VBNC through M5. Each pixel carries 0.25 pF of MOS capacitance from VBPC to VDD and from VBNC
to VSS in ``input_stage``. In an array every pixel brings its own capacitor, so the line voltage step per
bright pixel does not grow with the number of pixels on the line.

VBNC is about 0.15 V lower than in the first build (a wider bottom diode in the bias cell), so that M5
stays saturated with N10 near VRST at slow NMOS, fast PMOS, 85 C and 3.0 V.

Noise and operating point
-------------------------

The noise estimate of the first build (1493 e- rms) had no margin. Since the clamp now clears the mirror's
state, the mirror no longer needs to be fast, and its transconductance was cut instead. M9 and M10a (and
the quarter devices) go from 0.9u to 1.2u long, and IBIAS from 8 to 6 uA. The trim LSB (IBIAS/250) becomes
24 nA and the follower sinks 2.4 uA. The clamp releases kT/C noise on PD and GP at the end of the reset,
which the noise bench adds to its estimate.

Second phase
------------

Three changes of the plan's second phase are built. Each was read, with the specification and the
landed netlists, by one reviewer who had no part in the plan (design review findings R19 to R23).

A trim trial spans two frames. The code set at an FCLK edge settles through the rest of that frame,
whose decision trim_sar ignores, and the next frame's decision is taken. One flop (``compare``) tells the
two frames apart, so a search takes ten dark frames and DONE applies from the eleventh. FCLK moved from
49 ns to 51 ns, 1 ns into the next frame, which gives the decision path about 2 ns of slack at ss_cold
and the code a whole frame. The routed trim_sar now meets its timing without the netlist edit that gave
each output port a flop of its own.

Imaging frames hold STROBE low. The comparator then draws only leakage and kicks neither output, and the
pixel's power in an imaging frame, STROBE held low, is printed beside the power row, which keeps a strobe in every
frame.

Frame-rate modes of 10 and 50 Mfps run beside the specification's 20 Mfps, each with its own frame
timing and IBIAS (2.5 uA and 15 uA), chosen from lag and noise runs. The benches take the mode as a
parameter and scale their photocurrents to each frame.

With every cell drawn, the extracted input stage and reset clamp return less charge into N10 at the
clamp's release than the schematics did, so M6A was narrowed from 1.90 um to 1.88 um to keep the
mid-code dark offset within 1 LSB (design notes).

Body-tied followers
-------------------

With every cell drawn and extracted, the linear swing at ff_hot fell to 0.647 V. M1 of each output
follower had its body at VSS, so its gain rose from about 0.82 at the reset level to 0.86 at the top of
the ramp. That bow of about 1 % against the endpoint line had passed before only where the compression at
the top of the ramp cancelled it.

M1 of each follower now sits in an isolated p-well, the kit's isolbox (a p-well over nBuLay, ringed by an
n-well tied to VDD), with its body on its source. Its gain is 0.974 at the reset level at every corner and
moves by about 0.3 % from the reset level to 2.6 V, against about 4 % with the body at VSS (follower
bench). The isolbox adds the junction of its p-well to its tub, about 12 fF from OUT to VDD at the
outputs' levels, and that of its tub to the substrate, from VDD to VSS. M1's gate-source voltage at the
reset level falls from 0.76 V to 0.69 V at ss_cold and from 0.60 V to 0.50 V at ff_hot, so every
output's dark level rises by 70 to 100 mV (0.41 V at ss_cold, 0.60 V at ff_hot). The conversion gain at
OUT10 rises with the follower's gain, and so do the trim LSB and the dark spread in volts at OUT10.

The sizes of M1, M2 and M3, the follower bias (0.4 IBIAS) and VRST (1.1 V) stay as they were. The sinks
stay saturated at the higher dark level, and a lower VRST would squeeze M5a, whose source sits near 0.7 V.
The comparator's inputs and the readout's read follower see the higher range. For the PMOS read follower
of the readout, the top of OUT10's linear range at ss_cold rises by about 0.3 V, since the follower no
longer loses 18 % of the branch node's swing.
