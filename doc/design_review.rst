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
       ``dark_residual``. The logic bench that checks the cell follows DONE is not built yet.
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
