* a frame timing include with a value that is not a number
.param frame=50n treset=3n tstrobe=4x7n edge=0.2n
.param tfclk=49n fclk_edge=0.1n
.param tclock_q=0.34n tsetup=0.22n tmargin=0.2n tdac=0.65n
