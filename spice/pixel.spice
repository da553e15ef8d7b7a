* cenmir pixel: mirror, branches, trim dac, followers, comparator, shifters

.subckt pixel VDD VDDD VSS PD VRST RST STROBE VBN VBNC VBPC VCG VBF
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE OUT10 OUT50 OUT100 OUTR DECISION

* mirror, input stage and reset clamp
xmirror VDD VSS GP D9 D10A D10B D10C VBN S2 S6A S6B S6C mirror_core
xinput VDD VSS PD GP D9 S2 VCG VBPC VBNC input_stage
xclamp VDD VSS RST GP PD VCG VBN reset_clamp

* integration branches
xbranch10 VDD VSS D10A S6A N10 VBPC VBNC VRST RST branch_10f
xbranch50 VDD VSS D10B S6B N50 VBPC VBNC VRST RST branch_50f
xbranch100 VDD VSS D10C S6C N100 VBPC VBNC VRST RST branch_100f

* trim dac on the 10 fF subtraction mirror
xdac VDD VSS S6A VBN VBNC BIT0 BIT1 BIT2 BIT3 BIT4 HALF trim_dac
xup0 VDD VDDD VSS CODE0 BIT0 level_up
xup1 VDD VDDD VSS CODE1 BIT1 level_up
xup2 VDD VDDD VSS CODE2 BIT2 level_up
xup3 VDD VDDD VSS CODE3 BIT3 level_up
xup4 VDD VDDD VSS CODE4 BIT4 level_up
xup5 VDD VDDD VSS DONE HALF level_up

* output followers; the reference follower keeps its reset sink off
xfollow10 VDD VSS N10 OUT10 VBF RST follower
xfollow50 VDD VSS N50 OUT50 VBF RST follower
xfollow100 VDD VSS N100 OUT100 VBF RST follower
xfollowr VDD VSS VRST OUTR VBF VSS follower

* dark comparator
xcomparator VDD VSS OUT10 OUTR STROBE DECISION_HV strongarm
xdown VDD VDDD VSS DECISION_HV DECISION level_down

* estimated wire loads between blocks, about 0.1 fF per um
xwire_pd PD VSS cparasitic c=3f
xwire_gp GP VSS cparasitic c=1f
xwire_s6a S6A VSS cparasitic c=1.5f
xwire_n10 N10 VSS cparasitic c=0.5f
xwire_n50 N50 VSS cparasitic c=0.5f
xwire_n100 N100 VSS cparasitic c=0.5f
xwire_out10 OUT10 VSS cparasitic c=2f
xwire_outr OUTR VSS cparasitic c=2f
xwire_bit0 BIT0 VSS cparasitic c=1f
xwire_bit1 BIT1 VSS cparasitic c=1f
xwire_bit2 BIT2 VSS cparasitic c=1f
xwire_bit3 BIT3 VSS cparasitic c=1f
xwire_bit4 BIT4 VSS cparasitic c=1f
xwire_half HALF VSS cparasitic c=1f
.ends pixel
