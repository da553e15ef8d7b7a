strongarm comparator driven by two followers, decisions at two common modes, an offset staircase and large inputs
.include operating_point.spice
.include timing.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/level_down.spice

vdd vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vddd vddd 0 {vddd}

* follower sink gate from a 3.2 uA diode
ibf vdd vbf {0.4*ibias}
xmbf vbf vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* strobe every 10 ns, rising at 6 ns, with the frame's strobe edges
vstrobe strobe_drive 0 pulse(0 {vdd} 6n {edge} {edge} 1.3n 10n)
rstrobe strobe_drive strobe 500

* follower gates at the reset level 1.1 V, INP - INN 12 mV (11.7 mV after the followers)
* decisions 0 to 2: -, +, -
* decisions 3 to 183: staircase from -90 to +90 mV in 1 mV steps at the follower gates
* decisions 184 to 185: -, + at 1.4 V
* decisions 186 to 188: INP gate at 0.8 V (OUT10 near 0.1 V), checked at the last for its level only
* because the 3.2 uA follower sink slews the fall over more than one frame
* decision 189: INP gate at 2.6 V (OUT10 near 1.9 V)
vinp inp_drive 0 pwl(
+ 0 1.0940 10n 1.0940 10.5n 1.1060 20n 1.1060 20.5n 1.0940 30n 1.0940 30.5n 1.0550
+ 40n 1.0550 40.5n 1.0555 50n 1.0555 50.5n 1.0560 60n 1.0560 60.5n 1.0565
+ 70n 1.0565 70.5n 1.0570 80n 1.0570 80.5n 1.0575 90n 1.0575 90.5n 1.0580
+ 100n 1.0580 100.5n 1.0585 110n 1.0585 110.5n 1.0590 120n 1.0590 120.5n 1.0595
+ 130n 1.0595 130.5n 1.0600 140n 1.0600 140.5n 1.0605 150n 1.0605 150.5n 1.0610
+ 160n 1.0610 160.5n 1.0615 170n 1.0615 170.5n 1.0620 180n 1.0620 180.5n 1.0625
+ 190n 1.0625 190.5n 1.0630 200n 1.0630 200.5n 1.0635 210n 1.0635 210.5n 1.0640
+ 220n 1.0640 220.5n 1.0645 230n 1.0645 230.5n 1.0650 240n 1.0650 240.5n 1.0655
+ 250n 1.0655 250.5n 1.0660 260n 1.0660 260.5n 1.0665 270n 1.0665 270.5n 1.0670
+ 280n 1.0670 280.5n 1.0675 290n 1.0675 290.5n 1.0680 300n 1.0680 300.5n 1.0685
+ 310n 1.0685 310.5n 1.0690 320n 1.0690 320.5n 1.0695 330n 1.0695 330.5n 1.0700
+ 340n 1.0700 340.5n 1.0705 350n 1.0705 350.5n 1.0710 360n 1.0710 360.5n 1.0715
+ 370n 1.0715 370.5n 1.0720 380n 1.0720 380.5n 1.0725 390n 1.0725 390.5n 1.0730
+ 400n 1.0730 400.5n 1.0735 410n 1.0735 410.5n 1.0740 420n 1.0740 420.5n 1.0745
+ 430n 1.0745 430.5n 1.0750 440n 1.0750 440.5n 1.0755 450n 1.0755 450.5n 1.0760
+ 460n 1.0760 460.5n 1.0765 470n 1.0765 470.5n 1.0770 480n 1.0770 480.5n 1.0775
+ 490n 1.0775 490.5n 1.0780 500n 1.0780 500.5n 1.0785 510n 1.0785 510.5n 1.0790
+ 520n 1.0790 520.5n 1.0795 530n 1.0795 530.5n 1.0800 540n 1.0800 540.5n 1.0805
+ 550n 1.0805 550.5n 1.0810 560n 1.0810 560.5n 1.0815 570n 1.0815 570.5n 1.0820
+ 580n 1.0820 580.5n 1.0825 590n 1.0825 590.5n 1.0830 600n 1.0830 600.5n 1.0835
+ 610n 1.0835 610.5n 1.0840 620n 1.0840 620.5n 1.0845 630n 1.0845 630.5n 1.0850
+ 640n 1.0850 640.5n 1.0855 650n 1.0855 650.5n 1.0860 660n 1.0860 660.5n 1.0865
+ 670n 1.0865 670.5n 1.0870 680n 1.0870 680.5n 1.0875 690n 1.0875 690.5n 1.0880
+ 700n 1.0880 700.5n 1.0885 710n 1.0885 710.5n 1.0890 720n 1.0890 720.5n 1.0895
+ 730n 1.0895 730.5n 1.0900 740n 1.0900 740.5n 1.0905 750n 1.0905 750.5n 1.0910
+ 760n 1.0910 760.5n 1.0915 770n 1.0915 770.5n 1.0920 780n 1.0920 780.5n 1.0925
+ 790n 1.0925 790.5n 1.0930 800n 1.0930 800.5n 1.0935 810n 1.0935 810.5n 1.0940
+ 820n 1.0940 820.5n 1.0945 830n 1.0945 830.5n 1.0950 840n 1.0950 840.5n 1.0955
+ 850n 1.0955 850.5n 1.0960 860n 1.0960 860.5n 1.0965 870n 1.0965 870.5n 1.0970
+ 880n 1.0970 880.5n 1.0975 890n 1.0975 890.5n 1.0980 900n 1.0980 900.5n 1.0985
+ 910n 1.0985 910.5n 1.0990 920n 1.0990 920.5n 1.0995 930n 1.0995 930.5n 1.1000
+ 940n 1.1000 940.5n 1.1005 950n 1.1005 950.5n 1.1010 960n 1.1010 960.5n 1.1015
+ 970n 1.1015 970.5n 1.1020 980n 1.1020 980.5n 1.1025 990n 1.1025 990.5n 1.1030
+ 1000n 1.1030 1000.5n 1.1035 1010n 1.1035 1010.5n 1.1040 1020n 1.1040 1020.5n 1.1045
+ 1030n 1.1045 1030.5n 1.1050 1040n 1.1050 1040.5n 1.1055 1050n 1.1055 1050.5n 1.1060
+ 1060n 1.1060 1060.5n 1.1065 1070n 1.1065 1070.5n 1.1070 1080n 1.1070 1080.5n 1.1075
+ 1090n 1.1075 1090.5n 1.1080 1100n 1.1080 1100.5n 1.1085 1110n 1.1085 1110.5n 1.1090
+ 1120n 1.1090 1120.5n 1.1095 1130n 1.1095 1130.5n 1.1100 1140n 1.1100 1140.5n 1.1105
+ 1150n 1.1105 1150.5n 1.1110 1160n 1.1110 1160.5n 1.1115 1170n 1.1115 1170.5n 1.1120
+ 1180n 1.1120 1180.5n 1.1125 1190n 1.1125 1190.5n 1.1130 1200n 1.1130 1200.5n 1.1135
+ 1210n 1.1135 1210.5n 1.1140 1220n 1.1140 1220.5n 1.1145 1230n 1.1145 1230.5n 1.1150
+ 1240n 1.1150 1240.5n 1.1155 1250n 1.1155 1250.5n 1.1160 1260n 1.1160 1260.5n 1.1165
+ 1270n 1.1165 1270.5n 1.1170 1280n 1.1170 1280.5n 1.1175 1290n 1.1175 1290.5n 1.1180
+ 1300n 1.1180 1300.5n 1.1185 1310n 1.1185 1310.5n 1.1190 1320n 1.1190 1320.5n 1.1195
+ 1330n 1.1195 1330.5n 1.1200 1340n 1.1200 1340.5n 1.1205 1350n 1.1205 1350.5n 1.1210
+ 1360n 1.1210 1360.5n 1.1215 1370n 1.1215 1370.5n 1.1220 1380n 1.1220 1380.5n 1.1225
+ 1390n 1.1225 1390.5n 1.1230 1400n 1.1230 1400.5n 1.1235 1410n 1.1235 1410.5n 1.1240
+ 1420n 1.1240 1420.5n 1.1245 1430n 1.1245 1430.5n 1.1250 1440n 1.1250 1440.5n 1.1255
+ 1450n 1.1255 1450.5n 1.1260 1460n 1.1260 1460.5n 1.1265 1470n 1.1265 1470.5n 1.1270
+ 1480n 1.1270 1480.5n 1.1275 1490n 1.1275 1490.5n 1.1280 1500n 1.1280 1500.5n 1.1285
+ 1510n 1.1285 1510.5n 1.1290 1520n 1.1290 1520.5n 1.1295 1530n 1.1295 1530.5n 1.1300
+ 1540n 1.1300 1540.5n 1.1305 1550n 1.1305 1550.5n 1.1310 1560n 1.1310 1560.5n 1.1315
+ 1570n 1.1315 1570.5n 1.1320 1580n 1.1320 1580.5n 1.1325 1590n 1.1325 1590.5n 1.1330
+ 1600n 1.1330 1600.5n 1.1335 1610n 1.1335 1610.5n 1.1340 1620n 1.1340 1620.5n 1.1345
+ 1630n 1.1345 1630.5n 1.1350 1640n 1.1350 1640.5n 1.1355 1650n 1.1355 1650.5n 1.1360
+ 1660n 1.1360 1660.5n 1.1365 1670n 1.1365 1670.5n 1.1370 1680n 1.1370 1680.5n 1.1375
+ 1690n 1.1375 1690.5n 1.1380 1700n 1.1380 1700.5n 1.1385 1710n 1.1385 1710.5n 1.1390
+ 1720n 1.1390 1720.5n 1.1395 1730n 1.1395 1730.5n 1.1400 1740n 1.1400 1740.5n 1.1405
+ 1750n 1.1405 1750.5n 1.1410 1760n 1.1410 1760.5n 1.1415 1770n 1.1415 1770.5n 1.1420
+ 1780n 1.1420 1780.5n 1.1425 1790n 1.1425 1790.5n 1.1430 1800n 1.1430 1800.5n 1.1435
+ 1810n 1.1435 1810.5n 1.1440 1820n 1.1440 1820.5n 1.1445 1830n 1.1445 1830.5n 1.1450
+ 1840n 1.1450 1840.5n 1.3940 1850n 1.3940 1850.5n 1.4060 1860n 1.4060 1860.5n 0.8000
+ 1870n 0.8000 1870.5n 0.8000 1880n 0.8000 1880.5n 0.8000 1890n 0.8000 1890.5n 2.6000 )
vinn inn_drive 0 pwl(
+ 0 1.1060 10n 1.1060 10.5n 1.0940 20n 1.0940 20.5n 1.1060 30n 1.1060 30.5n 1.1450
+ 40n 1.1450 40.5n 1.1445 50n 1.1445 50.5n 1.1440 60n 1.1440 60.5n 1.1435
+ 70n 1.1435 70.5n 1.1430 80n 1.1430 80.5n 1.1425 90n 1.1425 90.5n 1.1420
+ 100n 1.1420 100.5n 1.1415 110n 1.1415 110.5n 1.1410 120n 1.1410 120.5n 1.1405
+ 130n 1.1405 130.5n 1.1400 140n 1.1400 140.5n 1.1395 150n 1.1395 150.5n 1.1390
+ 160n 1.1390 160.5n 1.1385 170n 1.1385 170.5n 1.1380 180n 1.1380 180.5n 1.1375
+ 190n 1.1375 190.5n 1.1370 200n 1.1370 200.5n 1.1365 210n 1.1365 210.5n 1.1360
+ 220n 1.1360 220.5n 1.1355 230n 1.1355 230.5n 1.1350 240n 1.1350 240.5n 1.1345
+ 250n 1.1345 250.5n 1.1340 260n 1.1340 260.5n 1.1335 270n 1.1335 270.5n 1.1330
+ 280n 1.1330 280.5n 1.1325 290n 1.1325 290.5n 1.1320 300n 1.1320 300.5n 1.1315
+ 310n 1.1315 310.5n 1.1310 320n 1.1310 320.5n 1.1305 330n 1.1305 330.5n 1.1300
+ 340n 1.1300 340.5n 1.1295 350n 1.1295 350.5n 1.1290 360n 1.1290 360.5n 1.1285
+ 370n 1.1285 370.5n 1.1280 380n 1.1280 380.5n 1.1275 390n 1.1275 390.5n 1.1270
+ 400n 1.1270 400.5n 1.1265 410n 1.1265 410.5n 1.1260 420n 1.1260 420.5n 1.1255
+ 430n 1.1255 430.5n 1.1250 440n 1.1250 440.5n 1.1245 450n 1.1245 450.5n 1.1240
+ 460n 1.1240 460.5n 1.1235 470n 1.1235 470.5n 1.1230 480n 1.1230 480.5n 1.1225
+ 490n 1.1225 490.5n 1.1220 500n 1.1220 500.5n 1.1215 510n 1.1215 510.5n 1.1210
+ 520n 1.1210 520.5n 1.1205 530n 1.1205 530.5n 1.1200 540n 1.1200 540.5n 1.1195
+ 550n 1.1195 550.5n 1.1190 560n 1.1190 560.5n 1.1185 570n 1.1185 570.5n 1.1180
+ 580n 1.1180 580.5n 1.1175 590n 1.1175 590.5n 1.1170 600n 1.1170 600.5n 1.1165
+ 610n 1.1165 610.5n 1.1160 620n 1.1160 620.5n 1.1155 630n 1.1155 630.5n 1.1150
+ 640n 1.1150 640.5n 1.1145 650n 1.1145 650.5n 1.1140 660n 1.1140 660.5n 1.1135
+ 670n 1.1135 670.5n 1.1130 680n 1.1130 680.5n 1.1125 690n 1.1125 690.5n 1.1120
+ 700n 1.1120 700.5n 1.1115 710n 1.1115 710.5n 1.1110 720n 1.1110 720.5n 1.1105
+ 730n 1.1105 730.5n 1.1100 740n 1.1100 740.5n 1.1095 750n 1.1095 750.5n 1.1090
+ 760n 1.1090 760.5n 1.1085 770n 1.1085 770.5n 1.1080 780n 1.1080 780.5n 1.1075
+ 790n 1.1075 790.5n 1.1070 800n 1.1070 800.5n 1.1065 810n 1.1065 810.5n 1.1060
+ 820n 1.1060 820.5n 1.1055 830n 1.1055 830.5n 1.1050 840n 1.1050 840.5n 1.1045
+ 850n 1.1045 850.5n 1.1040 860n 1.1040 860.5n 1.1035 870n 1.1035 870.5n 1.1030
+ 880n 1.1030 880.5n 1.1025 890n 1.1025 890.5n 1.1020 900n 1.1020 900.5n 1.1015
+ 910n 1.1015 910.5n 1.1010 920n 1.1010 920.5n 1.1005 930n 1.1005 930.5n 1.1000
+ 940n 1.1000 940.5n 1.0995 950n 1.0995 950.5n 1.0990 960n 1.0990 960.5n 1.0985
+ 970n 1.0985 970.5n 1.0980 980n 1.0980 980.5n 1.0975 990n 1.0975 990.5n 1.0970
+ 1000n 1.0970 1000.5n 1.0965 1010n 1.0965 1010.5n 1.0960 1020n 1.0960 1020.5n 1.0955
+ 1030n 1.0955 1030.5n 1.0950 1040n 1.0950 1040.5n 1.0945 1050n 1.0945 1050.5n 1.0940
+ 1060n 1.0940 1060.5n 1.0935 1070n 1.0935 1070.5n 1.0930 1080n 1.0930 1080.5n 1.0925
+ 1090n 1.0925 1090.5n 1.0920 1100n 1.0920 1100.5n 1.0915 1110n 1.0915 1110.5n 1.0910
+ 1120n 1.0910 1120.5n 1.0905 1130n 1.0905 1130.5n 1.0900 1140n 1.0900 1140.5n 1.0895
+ 1150n 1.0895 1150.5n 1.0890 1160n 1.0890 1160.5n 1.0885 1170n 1.0885 1170.5n 1.0880
+ 1180n 1.0880 1180.5n 1.0875 1190n 1.0875 1190.5n 1.0870 1200n 1.0870 1200.5n 1.0865
+ 1210n 1.0865 1210.5n 1.0860 1220n 1.0860 1220.5n 1.0855 1230n 1.0855 1230.5n 1.0850
+ 1240n 1.0850 1240.5n 1.0845 1250n 1.0845 1250.5n 1.0840 1260n 1.0840 1260.5n 1.0835
+ 1270n 1.0835 1270.5n 1.0830 1280n 1.0830 1280.5n 1.0825 1290n 1.0825 1290.5n 1.0820
+ 1300n 1.0820 1300.5n 1.0815 1310n 1.0815 1310.5n 1.0810 1320n 1.0810 1320.5n 1.0805
+ 1330n 1.0805 1330.5n 1.0800 1340n 1.0800 1340.5n 1.0795 1350n 1.0795 1350.5n 1.0790
+ 1360n 1.0790 1360.5n 1.0785 1370n 1.0785 1370.5n 1.0780 1380n 1.0780 1380.5n 1.0775
+ 1390n 1.0775 1390.5n 1.0770 1400n 1.0770 1400.5n 1.0765 1410n 1.0765 1410.5n 1.0760
+ 1420n 1.0760 1420.5n 1.0755 1430n 1.0755 1430.5n 1.0750 1440n 1.0750 1440.5n 1.0745
+ 1450n 1.0745 1450.5n 1.0740 1460n 1.0740 1460.5n 1.0735 1470n 1.0735 1470.5n 1.0730
+ 1480n 1.0730 1480.5n 1.0725 1490n 1.0725 1490.5n 1.0720 1500n 1.0720 1500.5n 1.0715
+ 1510n 1.0715 1510.5n 1.0710 1520n 1.0710 1520.5n 1.0705 1530n 1.0705 1530.5n 1.0700
+ 1540n 1.0700 1540.5n 1.0695 1550n 1.0695 1550.5n 1.0690 1560n 1.0690 1560.5n 1.0685
+ 1570n 1.0685 1570.5n 1.0680 1580n 1.0680 1580.5n 1.0675 1590n 1.0675 1590.5n 1.0670
+ 1600n 1.0670 1600.5n 1.0665 1610n 1.0665 1610.5n 1.0660 1620n 1.0660 1620.5n 1.0655
+ 1630n 1.0655 1630.5n 1.0650 1640n 1.0650 1640.5n 1.0645 1650n 1.0645 1650.5n 1.0640
+ 1660n 1.0640 1660.5n 1.0635 1670n 1.0635 1670.5n 1.0630 1680n 1.0630 1680.5n 1.0625
+ 1690n 1.0625 1690.5n 1.0620 1700n 1.0620 1700.5n 1.0615 1710n 1.0615 1710.5n 1.0610
+ 1720n 1.0610 1720.5n 1.0605 1730n 1.0605 1730.5n 1.0600 1740n 1.0600 1740.5n 1.0595
+ 1750n 1.0595 1750.5n 1.0590 1760n 1.0590 1760.5n 1.0585 1770n 1.0585 1770.5n 1.0580
+ 1780n 1.0580 1780.5n 1.0575 1790n 1.0575 1790.5n 1.0570 1800n 1.0570 1800.5n 1.0565
+ 1810n 1.0565 1810.5n 1.0560 1820n 1.0560 1820.5n 1.0555 1830n 1.0555 1830.5n 1.0550
+ 1840n 1.0550 1840.5n 1.4060 1850n 1.4060 1850.5n 1.3940 1860n 1.3940 1860.5n 1.1000
+ 1870n 1.1000 1870.5n 1.1000 1880n 1.1000 1880.5n 1.1000 1890n 1.1000 1890.5n 1.1000 )
rinp inp_drive inp_gate 1k
rinn inn_drive inn_gate 1k
xfollowerp vdd 0 inp_gate inp vbf 0 follower
xfollowern vdd 0 inn_gate inn vbf 0 follower
cinp inp 0 101f
cinn inn 0 101f

xcomparator vdd_comparator 0 inp inn strobe q strongarm
xdown vdd vddd 0 q decision level_down
cdecision decision 0 3f

.control
set num_threads=1
save v(strobe) v(strobe_drive) v(q) v(decision) v(vddd) v(inp) v(inn) v(vdd_comparator) i(vcomparator)
tran 20p 1910n
let h = v(vdd_comparator)[0] / 2
let vd = v(inp) - v(inn)
let vc = (v(inp) + v(inn)) / 2

meas tran t0 trig v(strobe) val=$&h td=15n rise=1 targ v(q) val=$&h td=15n rise=1
meas tran q0 find v(q) at=25.9n
meas tran t1 trig v(strobe) val=$&h td=25n rise=1 targ v(q) val=$&h td=25n fall=1
meas tran q1 find v(q) at=35.9n
meas tran t2 trig v(strobe) val=$&h td=1845n rise=1 targ v(q) val=$&h td=1845n fall=1
meas tran q2 find v(q) at=1855.9n
meas tran t3 trig v(strobe) val=$&h td=1855n rise=1 targ v(q) val=$&h td=1855n rise=1
meas tran q3 find v(q) at=1865.9n
meas tran q4 find v(q) at=1895.9n
meas tran t5 trig v(strobe) val=$&h td=1895n rise=1 targ v(q) val=$&h td=1895n rise=1
meas tran q5 find v(q) at=1905.9n
let wrong = (q0 lt h) + (q1 gt h) + (q2 gt h) + (q3 lt h) + (q4 gt h) + (q5 lt h)
let decision_ns = max(max(max(max(t0, t1), t2), t3), t5) * 1e9

* the same two 10 mV decisions at the level_down output, which the trim logic samples 1 ns after STROBE
let hd = v(vddd)[0] / 2
meas tran l0 trig v(strobe) val=$&h td=15n rise=1 targ v(decision) val=$&hd td=15n rise=1
meas tran l1 trig v(strobe) val=$&h td=25n rise=1 targ v(decision) val=$&hd td=25n fall=1
let logic_ns = max(l0, l1) * 1e9

* decision path against the frame timing, from the strobe driver to FCLK at VDDD/2
meas tran p0 trig v(strobe_drive) val=$&h td=15n rise=1 targ v(decision) val=$&hd td=15n rise=1
meas tran p1 trig v(strobe_drive) val=$&h td=25n rise=1 targ v(decision) val=$&hd td=25n fall=1
let window = (tfclk + fclk_edge / 2) - (tstrobe + edge / 2)
let logic_slack_ns = (window - max(p0, p1) - tsetup - tmargin) * 1e9
let lo = 0.2 * v(vddd)[0]
let hi = 0.8 * v(vddd)[0]
meas tran s0 trig v(decision) val=$&lo td=15n rise=1 targ v(decision) val=$&hi td=15n rise=1
meas tran s1 trig v(decision) val=$&hi td=25n fall=1 targ v(decision) val=$&lo td=25n fall=1
let logic_slew_ps = max(s0, s1) * 1e12

* one 10 mV decision a frame at 20 Mfps, both toggling frames averaged
meas tran frame_charge integ i(vcomparator) from=10n to=30n
meas tran idle_a avg i(vcomparator) from=22n to=25.5n
let power_uw = abs(frame_charge) / 2 * v(vdd_comparator)[0] * 20e6 * 1e6
let idle_na = abs(idle_a) * 1e9

* kick-back of a 10 mV decision: worst differential and common excursion from the strobe edge
meas tran vd_before find vd at=16n
meas tran vc_before find vc at=16n
meas tran vd_max max vd from=16n to=19n
meas tran vd_min min vd from=16n to=19n
meas tran vc_max max vc from=16n to=19n
meas tran vc_min min vc from=16n to=19n
let kick_differential_mv = max(abs(vd_max - vd_before), abs(vd_min - vd_before)) * 1e3
let kick_common_mv = max(abs(vc_max - vc_before), abs(vc_min - vc_before)) * 1e3
let common_mode_v = vc_before

* staircase: the first rising Q; the offset is midway between the two inputs strobed on either side
let trip = 0
meas tran trip when v(q)=$&h rise=1 td=35n
let step = floor((trip - 3.6e-08) / 1e-08 + 1e-6)
let found = (trip gt 0) * (step ge 1) * (step le 180)
let step = found * step + (1 - found)
let t_above = (3.6e-08 + step * 1e-08)
let t_below = t_above - 1e-08
meas tran v_above find vd at=$&t_above
meas tran v_below find vd at=$&t_below
meas tran q_end find v(q) at=1845.9n
let found = found * (q_end gt h)
let offset_mv = found * (v_above + v_below) / 2 * 1e3 + (1 - found) * 999
print wrong decision_ns logic_ns logic_slack_ns logic_slew_ps offset_mv found power_uw idle_na kick_differential_mv kick_common_mv common_mode_v
.endc
.end
