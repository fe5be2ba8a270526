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
C {ipin.sym} -900 -400 0 0 {name=p_vqp lab=VQP}
C {ipin.sym} -900 -380 0 0 {name=p_vqn lab=VQN}
C {iopin.sym} -750 -360 0 0 {name=p_vss lab=VSS}
C {opin.sym} -750 -340 0 0 {name=p_t1 lab=T1}
C {opin.sym} -750 -320 0 0 {name=p_t2 lab=T2}
C {opin.sym} -750 -300 0 0 {name=p_t3 lab=T3}
C {opin.sym} -750 -280 0 0 {name=p_t4 lab=T4}
C {opin.sym} -750 -260 0 0 {name=p_t5 lab=T5}
C {opin.sym} -750 -240 0 0 {name=p_t6 lab=T6}
C {opin.sym} -750 -220 0 0 {name=p_t7 lab=T7}
C {opin.sym} -750 -200 0 0 {name=p_t8 lab=T8}
C {opin.sym} -750 -180 0 0 {name=p_t9 lab=T9}
C {opin.sym} -750 -160 0 0 {name=p_t10 lab=T10}
C {opin.sym} -750 -140 0 0 {name=p_t11 lab=T11}
C {opin.sym} -750 -120 0 0 {name=p_t12 lab=T12}
C {opin.sym} -750 -100 0 0 {name=p_t13 lab=T13}
C {opin.sym} -750 -80 0 0 {name=p_t14 lab=T14}
C {opin.sym} -750 -60 0 0 {name=p_t15 lab=T15}
T {16 segments of 333 ohm, 25 mV and 75 uA each} -100 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VQN}
T {2 um wide for matching, 333 ohm} 60 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R2
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 sig_type=std_logic lab=T2}
C {lab_pin.sym} 250 30 0 0 {name=l4 sig_type=std_logic lab=T1}
T {as R1} 310 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R3
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 sig_type=std_logic lab=T3}
C {lab_pin.sym} 500 30 0 0 {name=l6 sig_type=std_logic lab=T2}
T {as R1} 560 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R4
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l7 sig_type=std_logic lab=T4}
C {lab_pin.sym} 750 30 0 0 {name=l8 sig_type=std_logic lab=T3}
T {as R1} 810 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R5
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1000 30 0 0 {name=l10 sig_type=std_logic lab=T4}
T {as R1} 1060 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=R6
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l11 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1250 30 0 0 {name=l12 sig_type=std_logic lab=T5}
T {as R1} 1310 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R7
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=T6}
T {as R1} 1560 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=R8
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1750 -30 0 0 {name=l15 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1750 30 0 0 {name=l16 sig_type=std_logic lab=T7}
T {as R1} 1810 -45 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R9
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=T8}
T {as R1} 60 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=R10
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 250 270 0 0 {name=l19 sig_type=std_logic lab=T10}
C {lab_pin.sym} 250 330 0 0 {name=l20 sig_type=std_logic lab=T9}
T {as R1} 310 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R11
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 270 0 0 {name=l21 sig_type=std_logic lab=T11}
C {lab_pin.sym} 500 330 0 0 {name=l22 sig_type=std_logic lab=T10}
T {as R1} 560 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 750 300 0 0 {name=R12
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 270 0 0 {name=l23 sig_type=std_logic lab=T12}
C {lab_pin.sym} 750 330 0 0 {name=l24 sig_type=std_logic lab=T11}
T {as R1} 810 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R13
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l25 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1000 330 0 0 {name=l26 sig_type=std_logic lab=T12}
T {as R1} 1060 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1250 300 0 0 {name=R14
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1250 270 0 0 {name=l27 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1250 330 0 0 {name=l28 sig_type=std_logic lab=T13}
T {as R1} 1310 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R15
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l29 sig_type=std_logic lab=T15}
C {lab_pin.sym} 1500 330 0 0 {name=l30 sig_type=std_logic lab=T14}
T {as R1} 1560 255 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1750 300 0 0 {name=R16
w=2u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1750 270 0 0 {name=l31 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 1750 330 0 0 {name=l32 sig_type=std_logic lab=T15}
T {as R1} 1810 255 0 0 0.2 0.2 {layer=4}
T {Tap decoupling, 0.49 pF each} -100 480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l33 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 680 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {kick recovers well before the next decision} 60 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 250 650 0 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 620 0 0 {name=l35 sig_type=std_logic lab=T2}
C {lab_pin.sym} 250 680 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as C1} 310 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 650 0 0 {name=C3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l37 sig_type=std_logic lab=T3}
C {lab_pin.sym} 500 680 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {as C1} 560 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 750 650 0 0 {name=C4
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 750 620 0 0 {name=l39 sig_type=std_logic lab=T4}
C {lab_pin.sym} 750 680 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as C1} 810 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1000 650 0 0 {name=C5
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l41 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1000 680 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {as C1} 1060 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1250 650 0 0 {name=C6
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1250 620 0 0 {name=l43 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1250 680 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as C1} 1310 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1500 650 0 0 {name=C7
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 620 0 0 {name=l45 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1500 680 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {as C1} 1560 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1750 650 0 0 {name=C8
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1750 620 0 0 {name=l47 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1750 680 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as C1} 1810 605 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=C9
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l49 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 980 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {as C1} 60 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 250 950 0 0 {name=C10
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 920 0 0 {name=l51 sig_type=std_logic lab=T10}
C {lab_pin.sym} 250 980 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as C1} 310 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 950 0 0 {name=C11
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 920 0 0 {name=l53 sig_type=std_logic lab=T11}
C {lab_pin.sym} 500 980 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {as C1} 560 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 750 950 0 0 {name=C12
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 750 920 0 0 {name=l55 sig_type=std_logic lab=T12}
C {lab_pin.sym} 750 980 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as C1} 810 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1000 950 0 0 {name=C13
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l57 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1000 980 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {as C1} 1060 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1250 950 0 0 {name=C14
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1250 920 0 0 {name=l59 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1250 980 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as C1} 1310 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1500 950 0 0 {name=C15
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 920 0 0 {name=l61 sig_type=std_logic lab=T15}
C {lab_pin.sym} 1500 980 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {as C1} 1560 905 0 0 0.2 0.2 {layer=4}
