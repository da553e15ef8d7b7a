* frame timing at 20 Mfps, read by every bench with a reset, a strobe or a trim clock, and by the trim scripts

* frame, reset and strobe from the column drivers, edges 0 to 100 %
.param frame=50n treset=3n tstrobe=47n edge=0.2n

* trim clock at VDDD, 1 ns into the next frame; it takes the decision of the frame that ended, and the
* code that it sets settles through the rest of the frame in which it rises
.param tfclk=51n fclk_edge=0.1n

* trim flop and code path
* Clock to Q and setup are the kit's slow standard-cell library at 1.08 V, for one level_up input and
* for the decision's 90 ps edge at ss_cold. tdac is the DAC settling that the code path counts.
.param tclock_q=0.34n tsetup=0.22n tmargin=0.2n tdac=0.65n

.csparam frame={frame}
.csparam treset={treset}
.csparam tstrobe={tstrobe}
.csparam edge={edge}
.csparam tfclk={tfclk}
.csparam fclk_edge={fclk_edge}
.csparam tsetup={tsetup}
.csparam tmargin={tmargin}
.csparam tdac={tdac}
