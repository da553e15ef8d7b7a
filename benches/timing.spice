* frame timing of the three frame-rate modes, read by every bench with a reset, a strobe or a trim
* clock, and by the trim scripts; mode and its IBIAS are set in the operating point include

* frame, reset and strobe from the column drivers, edges 0 to 100 %; STROBE rises 3 ns before the
* frame ends, and the trim clock at VDDD 1 ns into the next frame, during its reset. FCLK takes the
* decision of the frame that ended, and the code that it sets settles through the rest of its frame.
* The 50 Mfps reset is 4 ns, not scaled with its frame, because the reset clamp needs about 3 ns to
* restore GP and PD after a bright frame, and a larger IBIAS does not shorten that.
.param frame_10=100n treset_10=6n tstrobe_10=97n tfclk_10=101n
.param frame_20=50n treset_20=3n tstrobe_20=47n tfclk_20=51n
.param frame_50=20n treset_50=4n tstrobe_50=17n tfclk_50=21n
.param edge=0.2n fclk_edge=0.1n

.param frame={mode == 10 ? frame_10 : mode == 50 ? frame_50 : frame_20}
.param treset={mode == 10 ? treset_10 : mode == 50 ? treset_50 : treset_20}
.param tstrobe={mode == 10 ? tstrobe_10 : mode == 50 ? tstrobe_50 : tstrobe_20}
.param tfclk={mode == 10 ? tfclk_10 : mode == 50 ? tfclk_50 : tfclk_20}

* trim flop and code path
* Clock to Q and setup are the kit's slow standard-cell library at 1.08 V, for one level_up input and
* for the decision's 90 ps edge at ss_cold. tdac is the DAC settling that the code path counts.
.param tclock_q=0.34n tsetup=0.22n tmargin=0.2n tdac=0.65n

.csparam mode={mode}
.csparam frame={frame}
.csparam treset={treset}
.csparam tstrobe={tstrobe}
.csparam edge={edge}
.csparam tfclk={tfclk}
.csparam fclk_edge={fclk_edge}
.csparam tsetup={tsetup}
.csparam tmargin={tmargin}
.csparam tdac={tdac}
