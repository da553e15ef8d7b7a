# times in ns, loads in pF; port delays count from FCLK's edge at the registers (at_mean_arrival),
# which is where the trim benches put FCLK
source /opt/signoff/sdc.tcl

set clk_period 50.0
create_clock -name FCLK -period $clk_period -waveform {0 2.1} [get_ports fclk]
set_clock_transition 0.1 [get_clocks FCLK]
set_input_transition 0.1 [get_ports fclk]

# sign-off derate, before the port budgets that read the clock's arrival
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# each output drives one level_up input: its thin-oxide inverter (about 2 fF), the 4u/0.45u
# thick-oxide gate of MN1 (about 8 fF) and 1 fF of wire
set_load 0.011 [all_outputs]
# DECISION comes from level_down with a 91 ps 20-80 % edge at ss_cold; RST_N and TRIM from column logic
set_input_transition 0.1 [get_ports {decision rst_n trim}]

set outside [at_mean_arrival FCLK]

# DECISION: FCLK rises 1 ns into a frame and takes the decision of the frame before. At ss_cold the
# decision reaches trim_sar 1.25 ns after STROBE (47.0 ns), 48.25 ns into the frame, so 47.25 ns after
# the previous FCLK edge. Minimum: the comparator's output latch (weak keeper) holds Q, and level_down
# with it, from one strobe to the next, so DECISION moves only after the next STROBE rises, 46.0 ns
# after this FCLK edge; the 0.72 to 0.77 ns of comparator at ff_hot comes on top and is not counted.
set_input_delay {*}$outside -max 47.25 [get_ports decision]
set_input_delay {*}$outside -min 46.0 [get_ports decision]

# RST_N and TRIM are quasi-static from the column: they change at least 1 ns after an FCLK edge and
# settle at least 10 ns before the next (the trim benches move them 9 to 19 ns after the edge).
set_input_delay {*}$outside -max 40.0 [get_ports {rst_n trim}]
set_input_delay {*}$outside -min 1.0 [get_ports {rst_n trim}]

# CODE[4:0] and DONE have two cycles. The code set at an edge settles through the rest of that frame,
# which is a settle frame, and must have passed level_up (at most 2 ns) and the trim DAC (0.65 ns) 1 ns
# before the next frame's reset ends, 51 ns after the edge. The ports are due 48.35 ns after the
# launching edge, an output delay of 2 x 50 - 48.35 = 51.65 ns on the second edge. Minimum 0: level_up
# and the DAC hold nothing, so the code must only not move before the launching edge.
set_multicycle_path -setup 2 -to [all_outputs]
set_multicycle_path -hold 1 -to [all_outputs]
set_output_delay {*}$outside -max [expr {2 * $clk_period - 48.35}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
