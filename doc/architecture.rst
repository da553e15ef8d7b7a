Architecture changes after the first build
==========================================

This note records the changes to the CENMIR plan that the bright-light lag and the noise margin forced,
and the figures that chose them. Figures are from ``signoff sim`` runs on the schematic.

Reset clamp
-----------

After a frame bright enough to use the 50 and 100 fF branches, the photodiode node PD and the mirror gate
GP hold charge that returns through M9 and M10a once the reset has ended. With 30 uA of light on the
second half of a frame, ending on the frame boundary, OUT10 of the first build lagged 6.0 % of its
saturated swing into the next dark frame at tt, against the specification's 1 %.

A ``reset_clamp`` cell in each pixel now holds GP and PD at replicas of their dark levels while RST is
high. It contains two replica branches that carry current only during RST:

.. list-table::
   :header-rows: 1

   * - Node
     - Replica
     - Current during RST
     - Switch
   * - GP
     - diode-connected PMOS at the dark current density of M9 per unit W/L, 16.8u/0.6u
     - about 6 IBIAS, from a small sink on VBN
     - PMOS, gate from a local RST inverter
   * - PD
     - NMOS follower with its gate on VCG, three times MCG at the same length
     - about 3 IBIAS, from a small sink on VBN
     - NMOS, gate on RST

The replicas draw no current outside the reset, so the clamp costs about 10 uW on average. The levels
track the corner because each replica is a copy of the device that sets its node, biased from the same
IBIAS. A replica's mismatch against its own pixel only moves that pixel's dark level, which the trim
removes. The GP replica has a short gate so that its own pole is far faster than the gate node's. Its
level differs from M9's by a few tens of millivolts depending on the corner, which spreads the systematic
mid-code dark offset over the corners by about 170 mV at OUT10.

The clamp has a cost in steady light. Every reset returns GP and PD to their dark levels, so the charge
that moves them to their lit levels is taken from each frame's signal, and the large PD replica couples
the reset onto VCG in proportion to the light. With 1 pF on VCG the response grew by 15 % from the first
light step to mid-range at ff_hot and the linear swing failed, so VCG keeps 2 pF in each pixel.

Every reference of the clamp is local to the pixel, so a bright pixel returns its charge into its own
replica and supply, not into a line shared by a column. The replica sinks are small devices (2u/1.3u and
1u/1.3u) because a large gate on VBN was kicked by 0.19 V when the sinks switched on.

No block is a feedback amplifier or a self-biased circuit after this change. The replicas are diodes and
followers biased from IBIAS.

Cascode bias lines
------------------

A saturated N10 rises to about 3.2 V and the reset then pulls it down by about 2 V, which kicks VBPC
through M8 and VBNC through M5. Each pixel carries 0.5 pF of MOS capacitance from VBPC to VDD and from VBNC
to VSS in ``input_stage``. In an array every pixel brings its own capacitor, so the line voltage step
per bright pixel does not grow with the number of pixels on the line.

Noise and operating point
-------------------------

The noise estimate of the first build (1493 e- rms) had no margin. Since the clamp now clears the mirror's
state, the mirror no longer needs to be fast, and its transconductance was cut instead. M9 and M10a (and
the quarter devices) go from 0.9u to 1.2u long, and IBIAS from 8 to 6 uA. The trim LSB (IBIAS/250) becomes
24 nA and the follower sinks 2.4 uA. The clamp releases kT/C noise on PD and GP at the end of the reset,
which the noise bench adds to its estimate.
