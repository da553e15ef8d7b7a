* cenmir: one pixel and its bias

.include pixel.spice

.subckt cenmir VDD VDDD VSS IBIAS PD VRST RST STROBE
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE OUT10 OUT50 OUT100 OUTR DECISION
xbias VDD VSS IBIAS VBN VBNC VBPC VCG VBF bias
xpixel VDD VDDD VSS PD VRST RST STROBE VBN VBNC VBPC VCG VBF
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE OUT10 OUT50 OUT100 OUTR DECISION pixel
xwire_vbn VBN VSS cparasitic c=2f
xwire_vbnc VBNC VSS cparasitic c=2f
xwire_vbpc VBPC VSS cparasitic c=2f
xwire_vcg VCG VSS cparasitic c=1f
xwire_vbf VBF VSS cparasitic c=2f
.ends cenmir
