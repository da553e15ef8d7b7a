* a frame timing include whose FCLK falls after the next frame's reset has ended
.param frame=50n treset=3n tstrobe=47n edge=0.2n
.param tfclk=54n fclk_edge=0.1n
.param tclock_q=0.34n tsetup=0.22n tmargin=0.2n tdac=0.65n
