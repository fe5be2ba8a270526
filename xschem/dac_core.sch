v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* dac_core.sch    capacitor array and switches of the feedback DAC
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -900 -340 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -900 -310 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -900 -280 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=PH2}
C {ipin.sym} -900 -220 0 0 {name=p7 lab=PH1D}
C {iopin.sym} -900 -190 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -900 -160 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -900 -130 0 0 {name=p10 lab=gpa_p0}
C {ipin.sym} -900 -100 0 0 {name=p11 lab=gpb_p0}
C {ipin.sym} -900 -70 0 0 {name=p12 lab=gna_p0}
C {ipin.sym} -900 -40 0 0 {name=p13 lab=gnb_p0}
C {ipin.sym} -900 -10 0 0 {name=p14 lab=gpa_n0}
C {ipin.sym} -900 20 0 0 {name=p15 lab=gpb_n0}
C {ipin.sym} -900 50 0 0 {name=p16 lab=gna_n0}
C {ipin.sym} -900 80 0 0 {name=p17 lab=gnb_n0}
C {ipin.sym} -900 110 0 0 {name=p18 lab=gpa_p1}
C {ipin.sym} -900 140 0 0 {name=p19 lab=gpb_p1}
C {ipin.sym} -900 170 0 0 {name=p20 lab=gna_p1}
C {ipin.sym} -900 200 0 0 {name=p21 lab=gnb_p1}
C {ipin.sym} -900 230 0 0 {name=p22 lab=gpa_n1}
C {ipin.sym} -900 260 0 0 {name=p23 lab=gpb_n1}
C {ipin.sym} -900 290 0 0 {name=p24 lab=gna_n1}
C {ipin.sym} -900 320 0 0 {name=p25 lab=gnb_n1}
C {ipin.sym} -900 350 0 0 {name=p26 lab=gpa_p2}
C {ipin.sym} -900 380 0 0 {name=p27 lab=gpb_p2}
C {ipin.sym} -900 410 0 0 {name=p28 lab=gna_p2}
C {ipin.sym} -900 440 0 0 {name=p29 lab=gnb_p2}
C {ipin.sym} -900 470 0 0 {name=p30 lab=gpa_n2}
C {ipin.sym} -900 500 0 0 {name=p31 lab=gpb_n2}
C {ipin.sym} -900 530 0 0 {name=p32 lab=gna_n2}
C {ipin.sym} -900 560 0 0 {name=p33 lab=gnb_n2}
C {ipin.sym} -900 590 0 0 {name=p34 lab=gpa_p3}
C {ipin.sym} -900 620 0 0 {name=p35 lab=gpb_p3}
C {ipin.sym} -900 650 0 0 {name=p36 lab=gna_p3}
C {ipin.sym} -900 680 0 0 {name=p37 lab=gnb_p3}
C {ipin.sym} -900 710 0 0 {name=p38 lab=gpa_n3}
C {ipin.sym} -900 740 0 0 {name=p39 lab=gpb_n3}
C {ipin.sym} -900 770 0 0 {name=p40 lab=gna_n3}
C {ipin.sym} -900 800 0 0 {name=p41 lab=gnb_n3}
T {dac_core} -600 -520 0 0 0.5 0.5 {}
T {The drawn array's dummies tie both plates to VSSD, so LVS drops them.} -600 130 0 0 0.2 0.2 {}
T {Top plates take VCMI in PH2 and the summing node at PH1D.} -600 40 0 0 0.2 0.2 {}
T {Bottom plates precharge half to VREFP and half to VREFN in PH2,} -600 70 0 0 0.2 0.2 {}
T {take the code at PH1D and hold in between.} -600 100 0 0 0.2 0.2 {}
T {Top plates} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=Mcm_p
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -410 0 1 {name=l5 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 80 -380 0 0 {name=l6 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 120 -350 0 1 {name=l7 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 120 -380 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {L 0.3 for low VT at 0.25 V, 0.6 pF in 2 ns,} 190 -420 0 0 0.2 0.2 {}
T {gated from the port, so it opens first} 190 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=Mout_p
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=VSSD}
T {gated from the port, so it closes} 190 -240 0 0 0.2 0.2 {}
T {before the bottom plates move} 190 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=Mcm_n
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -410 0 1 {name=l15 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 780 -380 0 0 {name=l16 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 820 -350 0 1 {name=l17 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 820 -380 0 1 {name=l18 sig_type=std_logic lab=VSSD}
T {L 0.3 for low VT at 0.25 V, 0.6 pF in 2 ns,} 890 -420 0 0 0.2 0.2 {}
T {gated from the port, so it opens first} 890 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Mout_n
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 -200 0 0 {name=l20 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 820 -170 0 1 {name=l21 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 820 -200 0 1 {name=l22 sig_type=std_logic lab=VSSD}
T {gated from the port, so it closes} 890 -240 0 0 0.2 0.2 {}
T {before the bottom plates move} 890 -220 0 0 0.2 0.2 {}
T {Bit 0: 1 half units per side and group} -600 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=Mp_p0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l49 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 480 260 0 0 {name=l50 sig_type=std_logic lab=gpa_p0}
C {lab_pin.sym} 520 290 0 1 {name=l51 sig_type=std_logic lab=bot_p0a}
C {lab_pin.sym} 520 260 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=Mn_p0a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 390 0 1 {name=l53 sig_type=std_logic lab=bot_p0a}
C {lab_pin.sym} 480 420 0 0 {name=l54 sig_type=std_logic lab=gna_p0}
C {lab_pin.sym} 520 450 0 1 {name=l55 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 520 420 0 1 {name=l56 sig_type=std_logic lab=VSSD}
T {1 and 0.5 um scale with} 460 480 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=Cp0a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l57 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 270 0 1 {name=l58 sig_type=std_logic lab=bot_p0a}
T {P side, group A: one instance per half unit for its own mismatch draw} 1710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 260 0 0 {name=Mp_p0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 230 0 1 {name=l59 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 740 260 0 0 {name=l60 sig_type=std_logic lab=gpb_p0}
C {lab_pin.sym} 780 290 0 1 {name=l61 sig_type=std_logic lab=bot_p0b}
C {lab_pin.sym} 780 260 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=Mn_p0b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 390 0 1 {name=l63 sig_type=std_logic lab=bot_p0b}
C {lab_pin.sym} 740 420 0 0 {name=l64 sig_type=std_logic lab=gnb_p0}
C {lab_pin.sym} 780 450 0 1 {name=l65 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 780 420 0 1 {name=l66 sig_type=std_logic lab=VSSD}
T {1 and 0.5 um scale with} 720 480 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 720 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 380 0 0 {name=Cp0b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 350 0 1 {name=l67 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 410 0 1 {name=l68 sig_type=std_logic lab=bot_p0b}
T {P side, group B: one instance per half unit for its own mismatch draw} 1710 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=Mp_n0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l69 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1000 260 0 0 {name=l70 sig_type=std_logic lab=gpa_n0}
C {lab_pin.sym} 1040 290 0 1 {name=l71 sig_type=std_logic lab=bot_n0a}
C {lab_pin.sym} 1040 260 0 1 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 420 0 0 {name=Mn_n0a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 390 0 1 {name=l73 sig_type=std_logic lab=bot_n0a}
C {lab_pin.sym} 1000 420 0 0 {name=l74 sig_type=std_logic lab=gna_n0}
C {lab_pin.sym} 1040 450 0 1 {name=l75 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1040 420 0 1 {name=l76 sig_type=std_logic lab=VSSD}
T {1 and 0.5 um scale with} 980 480 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 980 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=Cn0a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=l77 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 550 0 1 {name=l78 sig_type=std_logic lab=bot_n0a}
T {N side, group A: one instance per half unit for its own mismatch draw} 1710 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=Mp_n0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 230 0 1 {name=l79 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1260 260 0 0 {name=l80 sig_type=std_logic lab=gpb_n0}
C {lab_pin.sym} 1300 290 0 1 {name=l81 sig_type=std_logic lab=bot_n0b}
C {lab_pin.sym} 1300 260 0 1 {name=l82 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 420 0 0 {name=Mn_n0b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 390 0 1 {name=l83 sig_type=std_logic lab=bot_n0b}
C {lab_pin.sym} 1260 420 0 0 {name=l84 sig_type=std_logic lab=gnb_n0}
C {lab_pin.sym} 1300 450 0 1 {name=l85 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1300 420 0 1 {name=l86 sig_type=std_logic lab=VSSD}
T {1 and 0.5 um scale with} 1240 480 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 1240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 660 0 0 {name=Cn0b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 630 0 1 {name=l87 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 690 0 1 {name=l88 sig_type=std_logic lab=bot_n0b}
T {N side, group B: one instance per half unit for its own mismatch draw} 1710 650 0 0 0.2 0.2 {}
T {Bit 1: 2 half units per side and group} -600 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=Mp_p1a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 930 0 1 {name=l113 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 480 960 0 0 {name=l114 sig_type=std_logic lab=gpa_p1}
C {lab_pin.sym} 520 990 0 1 {name=l115 sig_type=std_logic lab=bot_p1a}
C {lab_pin.sym} 520 960 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1120 0 0 {name=Mn_p1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1090 0 1 {name=l117 sig_type=std_logic lab=bot_p1a}
C {lab_pin.sym} 480 1120 0 0 {name=l118 sig_type=std_logic lab=gna_p1}
C {lab_pin.sym} 520 1150 0 1 {name=l119 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 520 1120 0 1 {name=l120 sig_type=std_logic lab=VSSD}
T {2 and 1 um scale with} 460 1180 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 940 0 0 {name=Cp1a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 910 0 1 {name=l121 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 970 0 1 {name=l122 sig_type=std_logic lab=bot_p1a}
C {sg13g2_pr/cap_cmim.sym} 1710 940 0 0 {name=Cp1a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 910 0 1 {name=l123 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 970 0 1 {name=l124 sig_type=std_logic lab=bot_p1a}
T {P side, group A: one instance per half unit for its own mismatch draw} 1820 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 960 0 0 {name=Mp_p1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 930 0 1 {name=l125 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 740 960 0 0 {name=l126 sig_type=std_logic lab=gpb_p1}
C {lab_pin.sym} 780 990 0 1 {name=l127 sig_type=std_logic lab=bot_p1b}
C {lab_pin.sym} 780 960 0 1 {name=l128 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1120 0 0 {name=Mn_p1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1090 0 1 {name=l129 sig_type=std_logic lab=bot_p1b}
C {lab_pin.sym} 740 1120 0 0 {name=l130 sig_type=std_logic lab=gnb_p1}
C {lab_pin.sym} 780 1150 0 1 {name=l131 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 780 1120 0 1 {name=l132 sig_type=std_logic lab=VSSD}
T {2 and 1 um scale with} 720 1180 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1080 0 0 {name=Cp1b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1050 0 1 {name=l133 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 1110 0 1 {name=l134 sig_type=std_logic lab=bot_p1b}
C {sg13g2_pr/cap_cmim.sym} 1710 1080 0 0 {name=Cp1b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1050 0 1 {name=l135 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 1110 0 1 {name=l136 sig_type=std_logic lab=bot_p1b}
T {P side, group B: one instance per half unit for its own mismatch draw} 1820 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 960 0 0 {name=Mp_n1a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 930 0 1 {name=l137 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1000 960 0 0 {name=l138 sig_type=std_logic lab=gpa_n1}
C {lab_pin.sym} 1040 990 0 1 {name=l139 sig_type=std_logic lab=bot_n1a}
C {lab_pin.sym} 1040 960 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1120 0 0 {name=Mn_n1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1090 0 1 {name=l141 sig_type=std_logic lab=bot_n1a}
C {lab_pin.sym} 1000 1120 0 0 {name=l142 sig_type=std_logic lab=gna_n1}
C {lab_pin.sym} 1040 1150 0 1 {name=l143 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1040 1120 0 1 {name=l144 sig_type=std_logic lab=VSSD}
T {2 and 1 um scale with} 980 1180 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1220 0 0 {name=Cn1a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1190 0 1 {name=l145 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 1250 0 1 {name=l146 sig_type=std_logic lab=bot_n1a}
C {sg13g2_pr/cap_cmim.sym} 1710 1220 0 0 {name=Cn1a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1190 0 1 {name=l147 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 1250 0 1 {name=l148 sig_type=std_logic lab=bot_n1a}
T {N side, group A: one instance per half unit for its own mismatch draw} 1820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 960 0 0 {name=Mp_n1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 930 0 1 {name=l149 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1260 960 0 0 {name=l150 sig_type=std_logic lab=gpb_n1}
C {lab_pin.sym} 1300 990 0 1 {name=l151 sig_type=std_logic lab=bot_n1b}
C {lab_pin.sym} 1300 960 0 1 {name=l152 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1120 0 0 {name=Mn_n1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1090 0 1 {name=l153 sig_type=std_logic lab=bot_n1b}
C {lab_pin.sym} 1260 1120 0 0 {name=l154 sig_type=std_logic lab=gnb_n1}
C {lab_pin.sym} 1300 1150 0 1 {name=l155 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1300 1120 0 1 {name=l156 sig_type=std_logic lab=VSSD}
T {2 and 1 um scale with} 1240 1180 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 1240 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1360 0 0 {name=Cn1b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1330 0 1 {name=l157 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 1390 0 1 {name=l158 sig_type=std_logic lab=bot_n1b}
C {sg13g2_pr/cap_cmim.sym} 1710 1360 0 0 {name=Cn1b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1330 0 1 {name=l159 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 1390 0 1 {name=l160 sig_type=std_logic lab=bot_n1b}
T {N side, group B: one instance per half unit for its own mismatch draw} 1820 1350 0 0 0.2 0.2 {}
T {Bit 2: 4 half units per side and group} -600 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1660 0 0 {name=Mp_p2a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1630 0 1 {name=l185 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 480 1660 0 0 {name=l186 sig_type=std_logic lab=gpa_p2}
C {lab_pin.sym} 520 1690 0 1 {name=l187 sig_type=std_logic lab=bot_p2a}
C {lab_pin.sym} 520 1660 0 1 {name=l188 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1820 0 0 {name=Mn_p2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1790 0 1 {name=l189 sig_type=std_logic lab=bot_p2a}
C {lab_pin.sym} 480 1820 0 0 {name=l190 sig_type=std_logic lab=gna_p2}
C {lab_pin.sym} 520 1850 0 1 {name=l191 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 520 1820 0 1 {name=l192 sig_type=std_logic lab=VSSD}
T {4 and 2 um scale with} 460 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 460 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1640 0 0 {name=Cp2a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1610 0 1 {name=l193 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 1670 0 1 {name=l194 sig_type=std_logic lab=bot_p2a}
C {sg13g2_pr/cap_cmim.sym} 1710 1640 0 0 {name=Cp2a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1610 0 1 {name=l195 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 1670 0 1 {name=l196 sig_type=std_logic lab=bot_p2a}
C {sg13g2_pr/cap_cmim.sym} 1820 1640 0 0 {name=Cp2a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 1610 0 1 {name=l197 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1820 1670 0 1 {name=l198 sig_type=std_logic lab=bot_p2a}
C {sg13g2_pr/cap_cmim.sym} 1930 1640 0 0 {name=Cp2a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 1610 0 1 {name=l199 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1930 1670 0 1 {name=l200 sig_type=std_logic lab=bot_p2a}
T {P side, group A: one instance per half unit for its own mismatch draw} 2040 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1660 0 0 {name=Mp_p2b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1630 0 1 {name=l201 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 740 1660 0 0 {name=l202 sig_type=std_logic lab=gpb_p2}
C {lab_pin.sym} 780 1690 0 1 {name=l203 sig_type=std_logic lab=bot_p2b}
C {lab_pin.sym} 780 1660 0 1 {name=l204 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1820 0 0 {name=Mn_p2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1790 0 1 {name=l205 sig_type=std_logic lab=bot_p2b}
C {lab_pin.sym} 740 1820 0 0 {name=l206 sig_type=std_logic lab=gnb_p2}
C {lab_pin.sym} 780 1850 0 1 {name=l207 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 780 1820 0 1 {name=l208 sig_type=std_logic lab=VSSD}
T {4 and 2 um scale with} 720 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 720 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1780 0 0 {name=Cp2b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1750 0 1 {name=l209 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 1810 0 1 {name=l210 sig_type=std_logic lab=bot_p2b}
C {sg13g2_pr/cap_cmim.sym} 1710 1780 0 0 {name=Cp2b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1750 0 1 {name=l211 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 1810 0 1 {name=l212 sig_type=std_logic lab=bot_p2b}
C {sg13g2_pr/cap_cmim.sym} 1820 1780 0 0 {name=Cp2b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 1750 0 1 {name=l213 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1820 1810 0 1 {name=l214 sig_type=std_logic lab=bot_p2b}
C {sg13g2_pr/cap_cmim.sym} 1930 1780 0 0 {name=Cp2b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 1750 0 1 {name=l215 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1930 1810 0 1 {name=l216 sig_type=std_logic lab=bot_p2b}
T {P side, group B: one instance per half unit for its own mismatch draw} 2040 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1660 0 0 {name=Mp_n2a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1630 0 1 {name=l217 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1000 1660 0 0 {name=l218 sig_type=std_logic lab=gpa_n2}
C {lab_pin.sym} 1040 1690 0 1 {name=l219 sig_type=std_logic lab=bot_n2a}
C {lab_pin.sym} 1040 1660 0 1 {name=l220 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=Mn_n2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1790 0 1 {name=l221 sig_type=std_logic lab=bot_n2a}
C {lab_pin.sym} 1000 1820 0 0 {name=l222 sig_type=std_logic lab=gna_n2}
C {lab_pin.sym} 1040 1850 0 1 {name=l223 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1040 1820 0 1 {name=l224 sig_type=std_logic lab=VSSD}
T {4 and 2 um scale with} 980 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 980 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1920 0 0 {name=Cn2a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 1 {name=l225 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 1950 0 1 {name=l226 sig_type=std_logic lab=bot_n2a}
C {sg13g2_pr/cap_cmim.sym} 1710 1920 0 0 {name=Cn2a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 1890 0 1 {name=l227 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 1950 0 1 {name=l228 sig_type=std_logic lab=bot_n2a}
C {sg13g2_pr/cap_cmim.sym} 1820 1920 0 0 {name=Cn2a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l229 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1820 1950 0 1 {name=l230 sig_type=std_logic lab=bot_n2a}
C {sg13g2_pr/cap_cmim.sym} 1930 1920 0 0 {name=Cn2a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 1890 0 1 {name=l231 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1930 1950 0 1 {name=l232 sig_type=std_logic lab=bot_n2a}
T {N side, group A: one instance per half unit for its own mismatch draw} 2040 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1660 0 0 {name=Mp_n2b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1630 0 1 {name=l233 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1260 1660 0 0 {name=l234 sig_type=std_logic lab=gpb_n2}
C {lab_pin.sym} 1300 1690 0 1 {name=l235 sig_type=std_logic lab=bot_n2b}
C {lab_pin.sym} 1300 1660 0 1 {name=l236 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=Mn_n2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1790 0 1 {name=l237 sig_type=std_logic lab=bot_n2b}
C {lab_pin.sym} 1260 1820 0 0 {name=l238 sig_type=std_logic lab=gnb_n2}
C {lab_pin.sym} 1300 1850 0 1 {name=l239 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1300 1820 0 1 {name=l240 sig_type=std_logic lab=VSSD}
T {4 and 2 um scale with} 1240 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 1240 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2060 0 0 {name=Cn2b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2030 0 1 {name=l241 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 2090 0 1 {name=l242 sig_type=std_logic lab=bot_n2b}
C {sg13g2_pr/cap_cmim.sym} 1710 2060 0 0 {name=Cn2b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 2030 0 1 {name=l243 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 2090 0 1 {name=l244 sig_type=std_logic lab=bot_n2b}
C {sg13g2_pr/cap_cmim.sym} 1820 2060 0 0 {name=Cn2b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l245 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1820 2090 0 1 {name=l246 sig_type=std_logic lab=bot_n2b}
C {sg13g2_pr/cap_cmim.sym} 1930 2060 0 0 {name=Cn2b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 2030 0 1 {name=l247 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1930 2090 0 1 {name=l248 sig_type=std_logic lab=bot_n2b}
T {N side, group B: one instance per half unit for its own mismatch draw} 2040 2050 0 0 0.2 0.2 {}
T {Bit 3: 8 half units per side and group} -600 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2360 0 0 {name=Mp_p3a
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2330 0 1 {name=l273 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 480 2360 0 0 {name=l274 sig_type=std_logic lab=gpa_p3}
C {lab_pin.sym} 520 2390 0 1 {name=l275 sig_type=std_logic lab=bot_p3a}
C {lab_pin.sym} 520 2360 0 1 {name=l276 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2520 0 0 {name=Mn_p3a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2490 0 1 {name=l277 sig_type=std_logic lab=bot_p3a}
C {lab_pin.sym} 480 2520 0 0 {name=l278 sig_type=std_logic lab=gna_p3}
C {lab_pin.sym} 520 2550 0 1 {name=l279 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 520 2520 0 1 {name=l280 sig_type=std_logic lab=VSSD}
T {8 and 4 um scale with} 460 2580 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 460 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=Cp3a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 1 {name=l281 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 2370 0 1 {name=l282 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 1710 2340 0 0 {name=Cp3a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 2310 0 1 {name=l283 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 2370 0 1 {name=l284 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 1820 2340 0 0 {name=Cp3a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l285 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1820 2370 0 1 {name=l286 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 1930 2340 0 0 {name=Cp3a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 2310 0 1 {name=l287 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1930 2370 0 1 {name=l288 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 2040 2340 0 0 {name=Cp3a_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2040 2310 0 1 {name=l289 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2040 2370 0 1 {name=l290 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 2150 2340 0 0 {name=Cp3a_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2150 2310 0 1 {name=l291 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2150 2370 0 1 {name=l292 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 2260 2340 0 0 {name=Cp3a_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 1 {name=l293 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2260 2370 0 1 {name=l294 sig_type=std_logic lab=bot_p3a}
C {sg13g2_pr/cap_cmim.sym} 2370 2340 0 0 {name=Cp3a_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2370 2310 0 1 {name=l295 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2370 2370 0 1 {name=l296 sig_type=std_logic lab=bot_p3a}
T {P side, group A: one instance per half unit for its own mismatch draw} 2480 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2360 0 0 {name=Mp_p3b
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2330 0 1 {name=l297 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 740 2360 0 0 {name=l298 sig_type=std_logic lab=gpb_p3}
C {lab_pin.sym} 780 2390 0 1 {name=l299 sig_type=std_logic lab=bot_p3b}
C {lab_pin.sym} 780 2360 0 1 {name=l300 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2520 0 0 {name=Mn_p3b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 2490 0 1 {name=l301 sig_type=std_logic lab=bot_p3b}
C {lab_pin.sym} 740 2520 0 0 {name=l302 sig_type=std_logic lab=gnb_p3}
C {lab_pin.sym} 780 2550 0 1 {name=l303 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 780 2520 0 1 {name=l304 sig_type=std_logic lab=VSSD}
T {8 and 4 um scale with} 720 2580 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 720 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2480 0 0 {name=Cp3b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2450 0 1 {name=l305 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 2510 0 1 {name=l306 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 1710 2480 0 0 {name=Cp3b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 2450 0 1 {name=l307 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1710 2510 0 1 {name=l308 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 1820 2480 0 0 {name=Cp3b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 2450 0 1 {name=l309 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1820 2510 0 1 {name=l310 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 1930 2480 0 0 {name=Cp3b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 2450 0 1 {name=l311 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1930 2510 0 1 {name=l312 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 2040 2480 0 0 {name=Cp3b_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2040 2450 0 1 {name=l313 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2040 2510 0 1 {name=l314 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 2150 2480 0 0 {name=Cp3b_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2150 2450 0 1 {name=l315 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2150 2510 0 1 {name=l316 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 2260 2480 0 0 {name=Cp3b_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2260 2450 0 1 {name=l317 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2260 2510 0 1 {name=l318 sig_type=std_logic lab=bot_p3b}
C {sg13g2_pr/cap_cmim.sym} 2370 2480 0 0 {name=Cp3b_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2370 2450 0 1 {name=l319 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2370 2510 0 1 {name=l320 sig_type=std_logic lab=bot_p3b}
T {P side, group B: one instance per half unit for its own mismatch draw} 2480 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2360 0 0 {name=Mp_n3a
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2330 0 1 {name=l321 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1000 2360 0 0 {name=l322 sig_type=std_logic lab=gpa_n3}
C {lab_pin.sym} 1040 2390 0 1 {name=l323 sig_type=std_logic lab=bot_n3a}
C {lab_pin.sym} 1040 2360 0 1 {name=l324 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2520 0 0 {name=Mn_n3a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2490 0 1 {name=l325 sig_type=std_logic lab=bot_n3a}
C {lab_pin.sym} 1000 2520 0 0 {name=l326 sig_type=std_logic lab=gna_n3}
C {lab_pin.sym} 1040 2550 0 1 {name=l327 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1040 2520 0 1 {name=l328 sig_type=std_logic lab=VSSD}
T {8 and 4 um scale with} 980 2580 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 980 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2620 0 0 {name=Cn3a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2590 0 1 {name=l329 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 2650 0 1 {name=l330 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 1710 2620 0 0 {name=Cn3a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 2590 0 1 {name=l331 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 2650 0 1 {name=l332 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 1820 2620 0 0 {name=Cn3a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 2590 0 1 {name=l333 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1820 2650 0 1 {name=l334 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 1930 2620 0 0 {name=Cn3a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 2590 0 1 {name=l335 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1930 2650 0 1 {name=l336 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 2040 2620 0 0 {name=Cn3a_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2040 2590 0 1 {name=l337 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2040 2650 0 1 {name=l338 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 2150 2620 0 0 {name=Cn3a_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2150 2590 0 1 {name=l339 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2150 2650 0 1 {name=l340 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 2260 2620 0 0 {name=Cn3a_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2260 2590 0 1 {name=l341 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2260 2650 0 1 {name=l342 sig_type=std_logic lab=bot_n3a}
C {sg13g2_pr/cap_cmim.sym} 2370 2620 0 0 {name=Cn3a_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2370 2590 0 1 {name=l343 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2370 2650 0 1 {name=l344 sig_type=std_logic lab=bot_n3a}
T {N side, group A: one instance per half unit for its own mismatch draw} 2480 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2360 0 0 {name=Mp_n3b
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2330 0 1 {name=l345 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1260 2360 0 0 {name=l346 sig_type=std_logic lab=gpb_n3}
C {lab_pin.sym} 1300 2390 0 1 {name=l347 sig_type=std_logic lab=bot_n3b}
C {lab_pin.sym} 1300 2360 0 1 {name=l348 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2520 0 0 {name=Mn_n3b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2490 0 1 {name=l349 sig_type=std_logic lab=bot_n3b}
C {lab_pin.sym} 1260 2520 0 0 {name=l350 sig_type=std_logic lab=gnb_n3}
C {lab_pin.sym} 1300 2550 0 1 {name=l351 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1300 2520 0 1 {name=l352 sig_type=std_logic lab=VSSD}
T {8 and 4 um scale with} 1240 2580 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 1240 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2760 0 0 {name=Cn3b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2730 0 1 {name=l353 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1600 2790 0 1 {name=l354 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 1710 2760 0 0 {name=Cn3b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1710 2730 0 1 {name=l355 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1710 2790 0 1 {name=l356 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 1820 2760 0 0 {name=Cn3b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 2730 0 1 {name=l357 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1820 2790 0 1 {name=l358 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 1930 2760 0 0 {name=Cn3b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1930 2730 0 1 {name=l359 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1930 2790 0 1 {name=l360 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 2040 2760 0 0 {name=Cn3b_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2040 2730 0 1 {name=l361 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2040 2790 0 1 {name=l362 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 2150 2760 0 0 {name=Cn3b_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2150 2730 0 1 {name=l363 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2150 2790 0 1 {name=l364 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 2260 2760 0 0 {name=Cn3b_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2260 2730 0 1 {name=l365 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2260 2790 0 1 {name=l366 sig_type=std_logic lab=bot_n3b}
C {sg13g2_pr/cap_cmim.sym} 2370 2760 0 0 {name=Cn3b_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2370 2730 0 1 {name=l367 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2370 2790 0 1 {name=l368 sig_type=std_logic lab=bot_n3b}
T {N side, group B: one instance per half unit for its own mismatch draw} 2480 2750 0 0 0.2 0.2 {}
