v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ladder.sch    16-segment rppd reference ladder with tap decoupling
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {16 segments of 333 ohm, 25 mV and 75 uA each} -300 -60 0 0 0.4 0.4 {}
T {Tap decoupling, 0.49 pF each} 360 -60 0 0 0.4 0.4 {}
C {ipin.sym} 0 90 1 0 {name=p_vqp lab=VQP}
C {ipin.sym} 0 2330 3 0 {name=p_vqn lab=VQN}
C {iopin.sym} -300 2500 0 0 {name=p_vss lab=VSS}
C {opin.sym} 300 2190 0 0 {name=p_t1 lab=T1}
C {opin.sym} 300 2050 0 0 {name=p_t2 lab=T2}
C {opin.sym} 300 1910 0 0 {name=p_t3 lab=T3}
C {opin.sym} 300 1770 0 0 {name=p_t4 lab=T4}
C {opin.sym} 300 1630 0 0 {name=p_t5 lab=T5}
C {opin.sym} 300 1490 0 0 {name=p_t6 lab=T6}
C {opin.sym} 300 1350 0 0 {name=p_t7 lab=T7}
C {opin.sym} 300 1210 0 0 {name=p_t8 lab=T8}
C {opin.sym} 300 1070 0 0 {name=p_t9 lab=T9}
C {opin.sym} 300 930 0 0 {name=p_t10 lab=T10}
C {opin.sym} 300 790 0 0 {name=p_t11 lab=T11}
C {opin.sym} 300 650 0 0 {name=p_t12 lab=T12}
C {opin.sym} 300 510 0 0 {name=p_t13 lab=T13}
C {opin.sym} 300 370 0 0 {name=p_t14 lab=T14}
C {opin.sym} 300 230 0 0 {name=p_t15 lab=T15}
C {sg13g2_pr/rppd.sym} 0 2260 0 0 {name=R1
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {2 um wide for matching, 333 ohm} -260 2255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 2120 0 0 {name=R2
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 2115 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=R3
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1975 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=R4
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1835 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R5
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1695 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R6
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1555 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1420 0 0 {name=R7
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1415 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R8
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1275 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=R9
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 1135 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R10
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 995 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=R11
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 855 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R12
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 715 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=R13
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 575 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R14
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 435 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R15
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 295 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R16
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {as R1} -260 155 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 2220 0 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {kick recovers well before the next decision} 360 2195 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 2080 0 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 2055 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1940 0 0 {name=C3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1915 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1800 0 0 {name=C4
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1775 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1660 0 0 {name=C5
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1635 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1520 0 0 {name=C6
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1495 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1380 0 0 {name=C7
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1355 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1240 0 0 {name=C8
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 1100 0 0 {name=C9
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 1075 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 960 0 0 {name=C10
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 935 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 820 0 0 {name=C11
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 795 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 680 0 0 {name=C12
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 655 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 540 0 0 {name=C13
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 515 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=C14
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 375 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 260 0 0 {name=C15
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {as C1} 360 235 0 0 0.2 0.2 {layer=4}
N 0 2150 0 2190 {lab=T1}
N 0 2190 0 2230 {lab=T1}
N 0 2010 0 2050 {lab=T2}
N 0 2050 0 2090 {lab=T2}
N 0 1870 0 1910 {lab=T3}
N 0 1910 0 1950 {lab=T3}
N 0 1730 0 1770 {lab=T4}
N 0 1770 0 1810 {lab=T4}
N 0 1590 0 1630 {lab=T5}
N 0 1630 0 1670 {lab=T5}
N 0 1450 0 1490 {lab=T6}
N 0 1490 0 1530 {lab=T6}
N 0 1310 0 1350 {lab=T7}
N 0 1350 0 1390 {lab=T7}
N 0 1170 0 1210 {lab=T8}
N 0 1210 0 1250 {lab=T8}
N 0 1030 0 1070 {lab=T9}
N 0 1070 0 1110 {lab=T9}
N 0 890 0 930 {lab=T10}
N 0 930 0 970 {lab=T10}
N 0 750 0 790 {lab=T11}
N 0 790 0 830 {lab=T11}
N 0 610 0 650 {lab=T12}
N 0 650 0 690 {lab=T12}
N 0 470 0 510 {lab=T13}
N 0 510 0 550 {lab=T13}
N 0 330 0 370 {lab=T14}
N 0 370 0 410 {lab=T14}
N 0 190 0 230 {lab=T15}
N 0 230 0 270 {lab=T15}
N 0 2290 0 2330 {lab=VQN}
N 0 90 0 130 {lab=VQP}
N 0 2190 150 2190 {lab=T1}
N 150 2190 300 2190 {lab=T1}
N 150 2250 170 2250 {lab=VSS}
N 0 2050 150 2050 {lab=T2}
N 150 2050 300 2050 {lab=T2}
N 150 2110 170 2110 {lab=VSS}
N 0 1910 150 1910 {lab=T3}
N 150 1910 300 1910 {lab=T3}
N 150 1970 170 1970 {lab=VSS}
N 0 1770 150 1770 {lab=T4}
N 150 1770 300 1770 {lab=T4}
N 150 1830 170 1830 {lab=VSS}
N 0 1630 150 1630 {lab=T5}
N 150 1630 300 1630 {lab=T5}
N 150 1690 170 1690 {lab=VSS}
N 0 1490 150 1490 {lab=T6}
N 150 1490 300 1490 {lab=T6}
N 150 1550 170 1550 {lab=VSS}
N 0 1350 150 1350 {lab=T7}
N 150 1350 300 1350 {lab=T7}
N 150 1410 170 1410 {lab=VSS}
N 0 1210 150 1210 {lab=T8}
N 150 1210 300 1210 {lab=T8}
N 150 1270 170 1270 {lab=VSS}
N 0 1070 150 1070 {lab=T9}
N 150 1070 300 1070 {lab=T9}
N 150 1130 170 1130 {lab=VSS}
N 0 930 150 930 {lab=T10}
N 150 930 300 930 {lab=T10}
N 150 990 170 990 {lab=VSS}
N 0 790 150 790 {lab=T11}
N 150 790 300 790 {lab=T11}
N 150 850 170 850 {lab=VSS}
N 0 650 150 650 {lab=T12}
N 150 650 300 650 {lab=T12}
N 150 710 170 710 {lab=VSS}
N 0 510 150 510 {lab=T13}
N 150 510 300 510 {lab=T13}
N 150 570 170 570 {lab=VSS}
N 0 370 150 370 {lab=T14}
N 150 370 300 370 {lab=T14}
N 150 430 170 430 {lab=VSS}
N 0 230 150 230 {lab=T15}
N 150 230 300 230 {lab=T15}
N 150 290 170 290 {lab=VSS}
C {lab_pin.sym} 170 2250 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 170 2110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 170 1970 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 170 1830 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 170 1690 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 170 1550 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 170 1410 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 170 1270 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 170 1130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 170 990 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 170 850 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 170 710 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 170 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 170 430 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 170 290 0 1 {name=l15 lab=VSS}
