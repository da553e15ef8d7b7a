.SUBCKT follower VSS OUT VDD IN
D$4 OUT \$3 VSS isolbox p=23.2u
.ENDS follower
