Port note
=========

CENMIR follows the current-mirroring-integration pixel of "A High Dynamic Range High Speed Pixel Operating
at 100 Million Frames Per Second" (Hugoud, Uhring, Kammerer and Schell), sections II to IV, which was
designed and simulated in a 180 nm image-sensor process. The circuit idea is kept: the photocurrent plus
an injected bias current is copied by a cascoded PMOS mirror into three integration capacitors, and a
matched NMOS mirror withdraws the bias current again in each branch. This note lists what changed in
the port to IHP SG13G2 with its 3.3 V thick-oxide devices, and why.

Process and devices
-------------------

Every transistor is an sg13_hv device at 3.3 V, the supply of the source pixel. The thick oxide gives
about 5 fF/um2 of gate capacitance and a PMOS threshold mismatch of about 4.5 mV·um, so the mirror
devices that set the dark spread are larger, and their gate node is slower, than in the source design.
The integration capacitors are cap_cmim of 10, 50 and 100 fF, the values of the source pixel, and the
NMOS sinks are degenerated with rppd.

Photodiode
----------

The kit has no photodiode. The sensor is a bench model: a PWL photocurrent with 1 ns edges in parallel
with a kit dantenna junction of 14.6 um by 14.6 um, which gives 150 fF at the PD node's reverse bias
of about 1.2 V at tt. The source pixel used a compact Verilog-A photodiode model with doping profiles.

Frame rate, bias current and reset
----------------------------------

The source pixel ran at 10 Mfps with 1.2 uA of bias current and a 6 ns reset, and at 100 Mfps with
12 uA and a 600 ps reset. CENMIR runs at 20 Mfps with IBIAS at 6 uA and a 3 ns reset. The thick-oxide
mirror poles are slower at a given current, and after a frame bright enough to use the HDR branches the
charge held on the photodiode and the mirror gate outlasts a 3 ns reset at any current that the noise
allows. A reset clamp therefore erases that charge in each frame (see the architecture changes), and the
noise alone sets IBIAS.

Added circuits
--------------

Common-gate input device
   MCG isolates the 150 fF junction from the mirror's gate node. In the source pixel the photodiode sits
   on the diode side of the mirror. The gate of MCG is decoupled by a 2 pF gate capacitor in each pixel,
   because the reset kick on the gate node otherwise reaches the photodiode through MCG's gate-drain
   capacitance.

Reset clamp
   While RST is high, local replicas hold the mirror gate and the photodiode node at their dark levels, so
   a bright frame leaves no charge for the next one. The source pixel, at 600 ps and 6 ns resets with thin
   oxide, did not need it.

Quarter-ratio low-gain branches
   The 50 and 100 fF branches copy at a quarter of the 10 fF branch's ratio, where the source pixel
   repeated the last branch at full size. This widens the HDR span and keeps the gate node small.

Trim of the high-gain branch
   The source pixel left the dark spread (145 mV rms on its 10 fF branch at 10 Mfps) to dark-frame
   subtraction. CENMIR trims the 10 fF subtraction mirror with a 5-bit binary current DAC plus a
   half-LSB cell, set by a successive-approximation search over five dark frames with an in-pixel
   StrongARM comparator, level shifters between 1.2 V logic and the 3.3 V pixel, and SystemVerilog
   logic.

Output followers with a reset sink
   Each branch follower has a 90 uA sink gated by RST, so its output returns to the reset level within
   the 3 ns reset after a saturated frame.

Conversion gain
---------------

The source pixel reports 6.8 uV/e- on its 10 fF branch, an effective 23 fF node. The specification asks
for at least 7 uV/e-, so the 10 fF node is budgeted at 21 fF with the follower's input and the wires.
The ``gain`` bench in ``signoff run`` gives 9.16 uV/e- at tt and 8.54 uV/e- at ss_cold on the schematic,
an effective 17.5 fF and 18.8 fF.
