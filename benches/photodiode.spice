* photodiode model: the junction alone, the photocurrent is placed by each bench
* dantenna 14.6 um x 14.6 um (213 um2) gives 150 fF at 1.13 V reverse bias, the tt operating point of pd
.subckt photodiode PD VSS
XD VSS PD dantenna w=14.6u l=14.6u
.ends photodiode
