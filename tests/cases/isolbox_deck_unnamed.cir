.SUBCKT follower VSS OUT VDD IN
D$4 \$7 \$3 VSS isolbox a=33.5376p p=23.2u
.ENDS follower
