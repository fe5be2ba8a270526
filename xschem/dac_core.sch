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
T {dac_core} -700 -760 0 0 0.5 0.5 {}
T {Top plates take VCMI in PH2 and the summing node at PH1D.} -700 -680 0 0 0.2 0.2 {}
T {Bottom plates precharge half to VREFP and half to VREFN in PH2,} -700 -660 0 0 0.2 0.2 {}
T {take the code at PH1D and hold in between.} -700 -640 0 0 0.2 0.2 {}
T {The drawn array's dummies tie both plates to VSSD, so LVS drops them.} -700 -620 0 0 0.2 0.2 {}
T {Top plates} -200 -460 0 0 0.3 0.3 {}
T {Bit 0: 1 half units per side and group} -700 400 0 0 0.3 0.3 {}
T {Bit 1: 2 half units per side and group} -700 1040 0 0 0.3 0.3 {}
T {Bit 2: 4 half units per side and group} -700 1680 0 0 0.3 0.3 {}
T {Bit 3: 8 half units per side and group} -700 2320 0 0 0.3 0.3 {}
T {gated from the port, so it closes} -260 -320 0 0 0.2 0.2 {}
T {before the bottom plates move} -260 -300 0 0 0.2 0.2 {}
T {L 0.3 for low VT at 0.25 V, 0.6 pF in 2 ns,} 260 -180 0 0 0.2 0.2 {}
T {gated from the port, so it opens first} 260 -160 0 0 0.2 0.2 {}
T {1 and 0.5 um scale with} 70 600 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 70 620 0 0 0.2 0.2 {}
T {P side, group A: one instance per half unit for its own mismatch draw} 60 670 0 0 0.2 0.2 {}
T {1 and 0.5 um scale with} 510 600 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 510 620 0 0 0.2 0.2 {}
T {P side, group B: one instance per half unit for its own mismatch draw} 60 695 0 0 0.2 0.2 {}
T {2 and 1 um scale with} 70 1240 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 70 1260 0 0 0.2 0.2 {}
T {P side, group A: one instance per half unit for its own mismatch draw} 60 1310 0 0 0.2 0.2 {}
T {2 and 1 um scale with} 570 1240 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 570 1260 0 0 0.2 0.2 {}
T {P side, group B: one instance per half unit for its own mismatch draw} 60 1335 0 0 0.2 0.2 {}
T {4 and 2 um scale with} 70 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 70 1900 0 0 0.2 0.2 {}
T {P side, group A: one instance per half unit for its own mismatch draw} 60 1950 0 0 0.2 0.2 {}
T {4 and 2 um scale with} 690 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 690 1900 0 0 0.2 0.2 {}
T {P side, group B: one instance per half unit for its own mismatch draw} 60 1975 0 0 0.2 0.2 {}
T {8 and 4 um scale with} 70 2520 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 70 2540 0 0 0.2 0.2 {}
T {P side, group A: one instance per half unit for its own mismatch draw} 60 2590 0 0 0.2 0.2 {}
T {8 and 4 um scale with} 930 2520 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 930 2540 0 0 0.2 0.2 {}
T {P side, group B: one instance per half unit for its own mismatch draw} 60 2615 0 0 0.2 0.2 {}
T {gated from the port, so it closes} 2140 -320 0 0 0.2 0.2 {}
T {before the bottom plates move} 2140 -300 0 0 0.2 0.2 {}
T {L 0.3 for low VT at 0.25 V, 0.6 pF in 2 ns,} 2660 -180 0 0 0.2 0.2 {}
T {gated from the port, so it opens first} 2660 -160 0 0 0.2 0.2 {}
T {1 and 0.5 um scale with} 2470 600 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2470 620 0 0 0.2 0.2 {}
T {N side, group A: one instance per half unit for its own mismatch draw} 2460 670 0 0 0.2 0.2 {}
T {1 and 0.5 um scale with} 2910 600 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2910 620 0 0 0.2 0.2 {}
T {N side, group B: one instance per half unit for its own mismatch draw} 2460 695 0 0 0.2 0.2 {}
T {2 and 1 um scale with} 2470 1240 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2470 1260 0 0 0.2 0.2 {}
T {N side, group A: one instance per half unit for its own mismatch draw} 2460 1310 0 0 0.2 0.2 {}
T {2 and 1 um scale with} 2970 1240 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2970 1260 0 0 0.2 0.2 {}
T {N side, group B: one instance per half unit for its own mismatch draw} 2460 1335 0 0 0.2 0.2 {}
T {4 and 2 um scale with} 2470 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2470 1900 0 0 0.2 0.2 {}
T {N side, group A: one instance per half unit for its own mismatch draw} 2460 1950 0 0 0.2 0.2 {}
T {4 and 2 um scale with} 3090 1880 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 3090 1900 0 0 0.2 0.2 {}
T {N side, group B: one instance per half unit for its own mismatch draw} 2460 1975 0 0 0.2 0.2 {}
T {8 and 4 um scale with} 2470 2520 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 2470 2540 0 0 0.2 0.2 {}
T {N side, group A: one instance per half unit for its own mismatch draw} 2460 2590 0 0 0.2 0.2 {}
T {8 and 4 um scale with} 3330 2520 0 0 0.2 0.2 {}
T {the bit, tau under 0.1 ns} 3330 2540 0 0 0.2 0.2 {}
T {N side, group B: one instance per half unit for its own mismatch draw} 2460 2615 0 0 0.2 0.2 {}
C {iopin.sym} -700 -540 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -700 -510 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -700 -480 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -700 -450 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -700 -390 0 0 {name=p6 lab=PH2}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=PH1D}
C {iopin.sym} -160 -200 2 0 {name=p8 lab=OUTP}
C {iopin.sym} 2240 -200 2 0 {name=p9 lab=OUTN}
C {ipin.sym} 200 450 0 0 {name=p10 lab=gpa_p0}
C {ipin.sym} 640 450 0 0 {name=p11 lab=gpb_p0}
C {ipin.sym} 200 550 0 0 {name=p12 lab=gna_p0}
C {ipin.sym} 640 550 0 0 {name=p13 lab=gnb_p0}
C {ipin.sym} 2600 450 0 0 {name=p14 lab=gpa_n0}
C {ipin.sym} 3040 450 0 0 {name=p15 lab=gpb_n0}
C {ipin.sym} 2600 550 0 0 {name=p16 lab=gna_n0}
C {ipin.sym} 3040 550 0 0 {name=p17 lab=gnb_n0}
C {ipin.sym} 200 1090 0 0 {name=p18 lab=gpa_p1}
C {ipin.sym} 700 1090 0 0 {name=p19 lab=gpb_p1}
C {ipin.sym} 200 1190 0 0 {name=p20 lab=gna_p1}
C {ipin.sym} 700 1190 0 0 {name=p21 lab=gnb_p1}
C {ipin.sym} 2600 1090 0 0 {name=p22 lab=gpa_n1}
C {ipin.sym} 3100 1090 0 0 {name=p23 lab=gpb_n1}
C {ipin.sym} 2600 1190 0 0 {name=p24 lab=gna_n1}
C {ipin.sym} 3100 1190 0 0 {name=p25 lab=gnb_n1}
C {ipin.sym} 200 1730 0 0 {name=p26 lab=gpa_p2}
C {ipin.sym} 820 1730 0 0 {name=p27 lab=gpb_p2}
C {ipin.sym} 200 1830 0 0 {name=p28 lab=gna_p2}
C {ipin.sym} 820 1830 0 0 {name=p29 lab=gnb_p2}
C {ipin.sym} 2600 1730 0 0 {name=p30 lab=gpa_n2}
C {ipin.sym} 3220 1730 0 0 {name=p31 lab=gpb_n2}
C {ipin.sym} 2600 1830 0 0 {name=p32 lab=gna_n2}
C {ipin.sym} 3220 1830 0 0 {name=p33 lab=gnb_n2}
C {ipin.sym} 200 2370 0 0 {name=p34 lab=gpa_p3}
C {ipin.sym} 1060 2370 0 0 {name=p35 lab=gpb_p3}
C {ipin.sym} 200 2470 0 0 {name=p36 lab=gna_p3}
C {ipin.sym} 1060 2470 0 0 {name=p37 lab=gnb_p3}
C {ipin.sym} 2600 2370 0 0 {name=p38 lab=gpa_n3}
C {ipin.sym} 3460 2370 0 0 {name=p39 lab=gpb_n3}
C {ipin.sym} 2600 2470 0 0 {name=p40 lab=gna_n3}
C {ipin.sym} 3460 2470 0 0 {name=p41 lab=gnb_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -120 0 0 {name=Mcm_p
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -220 3 1 {name=Mout_p
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -120 0 0 {name=Mcm_n
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -220 3 1 {name=Mout_n
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 450 0 0 {name=Mp_p0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 550 0 0 {name=Mn_p0a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=Cp0a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 450 0 0 {name=Mp_p0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=Mn_p0b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=Cp0b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 450 0 0 {name=Mp_n0a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 550 0 0 {name=Mn_n0a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2800 260 0 0 {name=Cn0a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 450 0 0 {name=Mp_n0b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 550 0 0 {name=Mn_n0b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3240 260 0 0 {name=Cn0b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1090 0 0 {name=Mp_p1a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1190 0 0 {name=Mn_p1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=Cp1a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 900 0 0 {name=Cp1a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1090 0 0 {name=Mp_p1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1190 0 0 {name=Mn_p1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=Cp1b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 900 0 0 {name=Cp1b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1090 0 0 {name=Mp_n1a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1190 0 0 {name=Mn_n1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=Cn1a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 900 0 0 {name=Cn1a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 1090 0 0 {name=Mp_n1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 1190 0 0 {name=Mn_n1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3300 900 0 0 {name=Cn1b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3360 900 0 0 {name=Cn1b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1730 0 0 {name=Mp_p2a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1830 0 0 {name=Mn_p2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 1540 0 0 {name=Cp2a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 1540 0 0 {name=Cp2a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 1540 0 0 {name=Cp2a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 1540 0 0 {name=Cp2a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1730 0 0 {name=Mp_p2b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1830 0 0 {name=Mn_p2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1020 1540 0 0 {name=Cp2b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 1540 0 0 {name=Cp2b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 1540 0 0 {name=Cp2b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 1540 0 0 {name=Cp2b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1730 0 0 {name=Mp_n2a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1830 0 0 {name=Mn_n2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2800 1540 0 0 {name=Cn2a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 1540 0 0 {name=Cn2a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2920 1540 0 0 {name=Cn2a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2980 1540 0 0 {name=Cn2a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1730 0 0 {name=Mp_n2b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1830 0 0 {name=Mn_n2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3420 1540 0 0 {name=Cn2b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3480 1540 0 0 {name=Cn2b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3540 1540 0 0 {name=Cn2b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 1540 0 0 {name=Cn2b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2370 0 0 {name=Mp_p3a
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2470 0 0 {name=Mn_p3a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 2180 0 0 {name=Cp3a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 2180 0 0 {name=Cp3a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 2180 0 0 {name=Cp3a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 2180 0 0 {name=Cp3a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 2180 0 0 {name=Cp3a_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 2180 0 0 {name=Cp3a_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 2180 0 0 {name=Cp3a_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 2180 0 0 {name=Cp3a_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2370 0 0 {name=Mp_p3b
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2470 0 0 {name=Mn_p3b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1260 2180 0 0 {name=Cp3b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 2180 0 0 {name=Cp3b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 2180 0 0 {name=Cp3b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 2180 0 0 {name=Cp3b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 2180 0 0 {name=Cp3b_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 2180 0 0 {name=Cp3b_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 2180 0 0 {name=Cp3b_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 2180 0 0 {name=Cp3b_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 2370 0 0 {name=Mp_n3a
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2470 0 0 {name=Mn_n3a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2800 2180 0 0 {name=Cn3a_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 2180 0 0 {name=Cn3a_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2920 2180 0 0 {name=Cn3a_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2980 2180 0 0 {name=Cn3a_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3040 2180 0 0 {name=Cn3a_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 2180 0 0 {name=Cn3a_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3160 2180 0 0 {name=Cn3a_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3220 2180 0 0 {name=Cn3a_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 2370 0 0 {name=Mp_n3b
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 2470 0 0 {name=Mn_n3b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3660 2180 0 0 {name=Cn3b_0
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3720 2180 0 0 {name=Cn3b_1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3780 2180 0 0 {name=Cn3b_2
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 2180 0 0 {name=Cn3b_3
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 2180 0 0 {name=Cn3b_4
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3960 2180 0 0 {name=Cn3b_5
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4020 2180 0 0 {name=Cn3b_6
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 2180 0 0 {name=Cn3b_7
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
N -30 -200 0 -200 {lab=top_p}
N -90 -200 -160 -200 {lab=OUTP}
N -60 -240 -60 -260 {lab=PH1D}
N -60 -200 -60 -180 {lab=VSSD}
N 0 -200 200 -200 {lab=top_p}
N 200 -200 200 -150 {lab=top_p}
N 160 -120 140 -120 {lab=PH2}
N 200 -120 220 -120 {lab=VSSD}
N 200 -90 200 -70 {lab=VCMI}
N 280 500 400 500 {lab=bot_p0a}
N 240 450 200 450 {lab=gpa_p0}
N 240 550 200 550 {lab=gna_p0}
N 280 420 280 400 {lab=VREFP}
N 280 580 280 600 {lab=VREFN}
N 280 450 300 450 {lab=VDDD}
N 280 550 300 550 {lab=VSSD}
N 400 200 400 230 {lab=top_p}
N 400 290 400 320 {lab=bot_p0a}
N 400 320 400 500 {lab=bot_p0a}
N 720 500 840 500 {lab=bot_p0b}
N 680 450 640 450 {lab=gpb_p0}
N 680 550 640 550 {lab=gnb_p0}
N 720 420 720 400 {lab=VREFP}
N 720 580 720 600 {lab=VREFN}
N 720 450 740 450 {lab=VDDD}
N 720 550 740 550 {lab=VSSD}
N 840 200 840 230 {lab=top_p}
N 840 290 840 320 {lab=bot_p0b}
N 840 320 840 500 {lab=bot_p0b}
N 280 1140 400 1140 {lab=bot_p1a}
N 240 1090 200 1090 {lab=gpa_p1}
N 240 1190 200 1190 {lab=gna_p1}
N 280 1060 280 1040 {lab=VREFP}
N 280 1220 280 1240 {lab=VREFN}
N 280 1090 300 1090 {lab=VDDD}
N 280 1190 300 1190 {lab=VSSD}
N 400 840 400 870 {lab=top_p}
N 400 930 400 960 {lab=bot_p1a}
N 460 840 460 870 {lab=top_p}
N 460 930 460 960 {lab=bot_p1a}
N 400 960 460 960 {lab=bot_p1a}
N 400 960 400 1140 {lab=bot_p1a}
N 780 1140 900 1140 {lab=bot_p1b}
N 740 1090 700 1090 {lab=gpb_p1}
N 740 1190 700 1190 {lab=gnb_p1}
N 780 1060 780 1040 {lab=VREFP}
N 780 1220 780 1240 {lab=VREFN}
N 780 1090 800 1090 {lab=VDDD}
N 780 1190 800 1190 {lab=VSSD}
N 900 840 900 870 {lab=top_p}
N 900 930 900 960 {lab=bot_p1b}
N 960 840 960 870 {lab=top_p}
N 960 930 960 960 {lab=bot_p1b}
N 900 960 960 960 {lab=bot_p1b}
N 900 960 900 1140 {lab=bot_p1b}
N 280 1780 400 1780 {lab=bot_p2a}
N 240 1730 200 1730 {lab=gpa_p2}
N 240 1830 200 1830 {lab=gna_p2}
N 280 1700 280 1680 {lab=VREFP}
N 280 1860 280 1880 {lab=VREFN}
N 280 1730 300 1730 {lab=VDDD}
N 280 1830 300 1830 {lab=VSSD}
N 400 1480 400 1510 {lab=top_p}
N 400 1570 400 1600 {lab=bot_p2a}
N 460 1480 460 1510 {lab=top_p}
N 460 1570 460 1600 {lab=bot_p2a}
N 520 1480 520 1510 {lab=top_p}
N 520 1570 520 1600 {lab=bot_p2a}
N 580 1480 580 1510 {lab=top_p}
N 580 1570 580 1600 {lab=bot_p2a}
N 400 1600 400 1780 {lab=bot_p2a}
N 900 1780 1020 1780 {lab=bot_p2b}
N 860 1730 820 1730 {lab=gpb_p2}
N 860 1830 820 1830 {lab=gnb_p2}
N 900 1700 900 1680 {lab=VREFP}
N 900 1860 900 1880 {lab=VREFN}
N 900 1730 920 1730 {lab=VDDD}
N 900 1830 920 1830 {lab=VSSD}
N 1020 1480 1020 1510 {lab=top_p}
N 1020 1570 1020 1600 {lab=bot_p2b}
N 1080 1480 1080 1510 {lab=top_p}
N 1080 1570 1080 1600 {lab=bot_p2b}
N 1140 1480 1140 1510 {lab=top_p}
N 1140 1570 1140 1600 {lab=bot_p2b}
N 1200 1480 1200 1510 {lab=top_p}
N 1200 1570 1200 1600 {lab=bot_p2b}
N 1020 1600 1020 1780 {lab=bot_p2b}
N 280 2420 400 2420 {lab=bot_p3a}
N 240 2370 200 2370 {lab=gpa_p3}
N 240 2470 200 2470 {lab=gna_p3}
N 280 2340 280 2320 {lab=VREFP}
N 280 2500 280 2520 {lab=VREFN}
N 280 2370 300 2370 {lab=VDDD}
N 280 2470 300 2470 {lab=VSSD}
N 400 2120 400 2150 {lab=top_p}
N 400 2210 400 2240 {lab=bot_p3a}
N 460 2120 460 2150 {lab=top_p}
N 460 2210 460 2240 {lab=bot_p3a}
N 520 2120 520 2150 {lab=top_p}
N 520 2210 520 2240 {lab=bot_p3a}
N 580 2120 580 2150 {lab=top_p}
N 580 2210 580 2240 {lab=bot_p3a}
N 640 2120 640 2150 {lab=top_p}
N 640 2210 640 2240 {lab=bot_p3a}
N 700 2120 700 2150 {lab=top_p}
N 700 2210 700 2240 {lab=bot_p3a}
N 760 2120 760 2150 {lab=top_p}
N 760 2210 760 2240 {lab=bot_p3a}
N 820 2120 820 2150 {lab=top_p}
N 820 2210 820 2240 {lab=bot_p3a}
N 400 2240 400 2420 {lab=bot_p3a}
N 1140 2420 1260 2420 {lab=bot_p3b}
N 1100 2370 1060 2370 {lab=gpb_p3}
N 1100 2470 1060 2470 {lab=gnb_p3}
N 1140 2340 1140 2320 {lab=VREFP}
N 1140 2500 1140 2520 {lab=VREFN}
N 1140 2370 1160 2370 {lab=VDDD}
N 1140 2470 1160 2470 {lab=VSSD}
N 1260 2120 1260 2150 {lab=top_p}
N 1260 2210 1260 2240 {lab=bot_p3b}
N 1320 2120 1320 2150 {lab=top_p}
N 1320 2210 1320 2240 {lab=bot_p3b}
N 1380 2120 1380 2150 {lab=top_p}
N 1380 2210 1380 2240 {lab=bot_p3b}
N 1440 2120 1440 2150 {lab=top_p}
N 1440 2210 1440 2240 {lab=bot_p3b}
N 1500 2120 1500 2150 {lab=top_p}
N 1500 2210 1500 2240 {lab=bot_p3b}
N 1560 2120 1560 2150 {lab=top_p}
N 1560 2210 1560 2240 {lab=bot_p3b}
N 1620 2120 1620 2150 {lab=top_p}
N 1620 2210 1620 2240 {lab=bot_p3b}
N 1680 2120 1680 2150 {lab=top_p}
N 1680 2210 1680 2240 {lab=bot_p3b}
N 1260 2240 1260 2420 {lab=bot_p3b}
N 2370 -200 2400 -200 {lab=top_n}
N 2310 -200 2240 -200 {lab=OUTN}
N 2340 -240 2340 -260 {lab=PH1D}
N 2340 -200 2340 -180 {lab=VSSD}
N 2400 -200 2600 -200 {lab=top_n}
N 2600 -200 2600 -150 {lab=top_n}
N 2560 -120 2540 -120 {lab=PH2}
N 2600 -120 2620 -120 {lab=VSSD}
N 2600 -90 2600 -70 {lab=VCMI}
N 2680 500 2800 500 {lab=bot_n0a}
N 2640 450 2600 450 {lab=gpa_n0}
N 2640 550 2600 550 {lab=gna_n0}
N 2680 420 2680 400 {lab=VREFP}
N 2680 580 2680 600 {lab=VREFN}
N 2680 450 2700 450 {lab=VDDD}
N 2680 550 2700 550 {lab=VSSD}
N 2800 200 2800 230 {lab=top_n}
N 2800 290 2800 320 {lab=bot_n0a}
N 2800 320 2800 500 {lab=bot_n0a}
N 3120 500 3240 500 {lab=bot_n0b}
N 3080 450 3040 450 {lab=gpb_n0}
N 3080 550 3040 550 {lab=gnb_n0}
N 3120 420 3120 400 {lab=VREFP}
N 3120 580 3120 600 {lab=VREFN}
N 3120 450 3140 450 {lab=VDDD}
N 3120 550 3140 550 {lab=VSSD}
N 3240 200 3240 230 {lab=top_n}
N 3240 290 3240 320 {lab=bot_n0b}
N 3240 320 3240 500 {lab=bot_n0b}
N 2680 1140 2800 1140 {lab=bot_n1a}
N 2640 1090 2600 1090 {lab=gpa_n1}
N 2640 1190 2600 1190 {lab=gna_n1}
N 2680 1060 2680 1040 {lab=VREFP}
N 2680 1220 2680 1240 {lab=VREFN}
N 2680 1090 2700 1090 {lab=VDDD}
N 2680 1190 2700 1190 {lab=VSSD}
N 2800 840 2800 870 {lab=top_n}
N 2800 930 2800 960 {lab=bot_n1a}
N 2860 840 2860 870 {lab=top_n}
N 2860 930 2860 960 {lab=bot_n1a}
N 2800 960 2860 960 {lab=bot_n1a}
N 2800 960 2800 1140 {lab=bot_n1a}
N 3180 1140 3300 1140 {lab=bot_n1b}
N 3140 1090 3100 1090 {lab=gpb_n1}
N 3140 1190 3100 1190 {lab=gnb_n1}
N 3180 1060 3180 1040 {lab=VREFP}
N 3180 1220 3180 1240 {lab=VREFN}
N 3180 1090 3200 1090 {lab=VDDD}
N 3180 1190 3200 1190 {lab=VSSD}
N 3300 840 3300 870 {lab=top_n}
N 3300 930 3300 960 {lab=bot_n1b}
N 3360 840 3360 870 {lab=top_n}
N 3360 930 3360 960 {lab=bot_n1b}
N 3300 960 3360 960 {lab=bot_n1b}
N 3300 960 3300 1140 {lab=bot_n1b}
N 2680 1780 2800 1780 {lab=bot_n2a}
N 2640 1730 2600 1730 {lab=gpa_n2}
N 2640 1830 2600 1830 {lab=gna_n2}
N 2680 1700 2680 1680 {lab=VREFP}
N 2680 1860 2680 1880 {lab=VREFN}
N 2680 1730 2700 1730 {lab=VDDD}
N 2680 1830 2700 1830 {lab=VSSD}
N 2800 1480 2800 1510 {lab=top_n}
N 2800 1570 2800 1600 {lab=bot_n2a}
N 2860 1480 2860 1510 {lab=top_n}
N 2860 1570 2860 1600 {lab=bot_n2a}
N 2920 1480 2920 1510 {lab=top_n}
N 2920 1570 2920 1600 {lab=bot_n2a}
N 2980 1480 2980 1510 {lab=top_n}
N 2980 1570 2980 1600 {lab=bot_n2a}
N 2800 1600 2800 1780 {lab=bot_n2a}
N 3300 1780 3420 1780 {lab=bot_n2b}
N 3260 1730 3220 1730 {lab=gpb_n2}
N 3260 1830 3220 1830 {lab=gnb_n2}
N 3300 1700 3300 1680 {lab=VREFP}
N 3300 1860 3300 1880 {lab=VREFN}
N 3300 1730 3320 1730 {lab=VDDD}
N 3300 1830 3320 1830 {lab=VSSD}
N 3420 1480 3420 1510 {lab=top_n}
N 3420 1570 3420 1600 {lab=bot_n2b}
N 3480 1480 3480 1510 {lab=top_n}
N 3480 1570 3480 1600 {lab=bot_n2b}
N 3540 1480 3540 1510 {lab=top_n}
N 3540 1570 3540 1600 {lab=bot_n2b}
N 3600 1480 3600 1510 {lab=top_n}
N 3600 1570 3600 1600 {lab=bot_n2b}
N 3420 1600 3420 1780 {lab=bot_n2b}
N 2680 2420 2800 2420 {lab=bot_n3a}
N 2640 2370 2600 2370 {lab=gpa_n3}
N 2640 2470 2600 2470 {lab=gna_n3}
N 2680 2340 2680 2320 {lab=VREFP}
N 2680 2500 2680 2520 {lab=VREFN}
N 2680 2370 2700 2370 {lab=VDDD}
N 2680 2470 2700 2470 {lab=VSSD}
N 2800 2120 2800 2150 {lab=top_n}
N 2800 2210 2800 2240 {lab=bot_n3a}
N 2860 2120 2860 2150 {lab=top_n}
N 2860 2210 2860 2240 {lab=bot_n3a}
N 2920 2120 2920 2150 {lab=top_n}
N 2920 2210 2920 2240 {lab=bot_n3a}
N 2980 2120 2980 2150 {lab=top_n}
N 2980 2210 2980 2240 {lab=bot_n3a}
N 3040 2120 3040 2150 {lab=top_n}
N 3040 2210 3040 2240 {lab=bot_n3a}
N 3100 2120 3100 2150 {lab=top_n}
N 3100 2210 3100 2240 {lab=bot_n3a}
N 3160 2120 3160 2150 {lab=top_n}
N 3160 2210 3160 2240 {lab=bot_n3a}
N 3220 2120 3220 2150 {lab=top_n}
N 3220 2210 3220 2240 {lab=bot_n3a}
N 2800 2240 2800 2420 {lab=bot_n3a}
N 3540 2420 3660 2420 {lab=bot_n3b}
N 3500 2370 3460 2370 {lab=gpb_n3}
N 3500 2470 3460 2470 {lab=gnb_n3}
N 3540 2340 3540 2320 {lab=VREFP}
N 3540 2500 3540 2520 {lab=VREFN}
N 3540 2370 3560 2370 {lab=VDDD}
N 3540 2470 3560 2470 {lab=VSSD}
N 3660 2120 3660 2150 {lab=top_n}
N 3660 2210 3660 2240 {lab=bot_n3b}
N 3720 2120 3720 2150 {lab=top_n}
N 3720 2210 3720 2240 {lab=bot_n3b}
N 3780 2120 3780 2150 {lab=top_n}
N 3780 2210 3780 2240 {lab=bot_n3b}
N 3840 2120 3840 2150 {lab=top_n}
N 3840 2210 3840 2240 {lab=bot_n3b}
N 3900 2120 3900 2150 {lab=top_n}
N 3900 2210 3900 2240 {lab=bot_n3b}
N 3960 2120 3960 2150 {lab=top_n}
N 3960 2210 3960 2240 {lab=bot_n3b}
N 4020 2120 4020 2150 {lab=top_n}
N 4020 2210 4020 2240 {lab=bot_n3b}
N 4080 2120 4080 2150 {lab=top_n}
N 4080 2210 4080 2240 {lab=bot_n3b}
N 3660 2240 3660 2420 {lab=bot_n3b}
N 0 -200 0 200 {lab=top_p}
N 280 480 280 500 {lab=bot_p0a}
N 280 500 280 520 {lab=bot_p0a}
N 720 480 720 500 {lab=bot_p0b}
N 720 500 720 520 {lab=bot_p0b}
N 0 200 400 200 {lab=top_p}
N 400 200 840 200 {lab=top_p}
N 280 1120 280 1140 {lab=bot_p1a}
N 280 1140 280 1160 {lab=bot_p1a}
N 780 1120 780 1140 {lab=bot_p1b}
N 780 1140 780 1160 {lab=bot_p1b}
N 0 840 400 840 {lab=top_p}
N 280 1760 280 1780 {lab=bot_p2a}
N 280 1780 280 1800 {lab=bot_p2a}
N 400 1600 460 1600 {lab=bot_p2a}
N 900 1760 900 1780 {lab=bot_p2b}
N 900 1780 900 1800 {lab=bot_p2b}
N 1020 1600 1080 1600 {lab=bot_p2b}
N 0 1480 400 1480 {lab=top_p}
N 280 2400 280 2420 {lab=bot_p3a}
N 280 2420 280 2440 {lab=bot_p3a}
N 400 2240 460 2240 {lab=bot_p3a}
N 1140 2400 1140 2420 {lab=bot_p3b}
N 1140 2420 1140 2440 {lab=bot_p3b}
N 1260 2240 1320 2240 {lab=bot_p3b}
N 0 2120 400 2120 {lab=top_p}
N 2400 -200 2400 200 {lab=top_n}
N 2680 480 2680 500 {lab=bot_n0a}
N 2680 500 2680 520 {lab=bot_n0a}
N 3120 480 3120 500 {lab=bot_n0b}
N 3120 500 3120 520 {lab=bot_n0b}
N 2400 200 2800 200 {lab=top_n}
N 2800 200 3240 200 {lab=top_n}
N 2680 1120 2680 1140 {lab=bot_n1a}
N 2680 1140 2680 1160 {lab=bot_n1a}
N 3180 1120 3180 1140 {lab=bot_n1b}
N 3180 1140 3180 1160 {lab=bot_n1b}
N 2400 840 2800 840 {lab=top_n}
N 2680 1760 2680 1780 {lab=bot_n2a}
N 2680 1780 2680 1800 {lab=bot_n2a}
N 2800 1600 2860 1600 {lab=bot_n2a}
N 3300 1760 3300 1780 {lab=bot_n2b}
N 3300 1780 3300 1800 {lab=bot_n2b}
N 3420 1600 3480 1600 {lab=bot_n2b}
N 2400 1480 2800 1480 {lab=top_n}
N 2680 2400 2680 2420 {lab=bot_n3a}
N 2680 2420 2680 2440 {lab=bot_n3a}
N 2800 2240 2860 2240 {lab=bot_n3a}
N 3540 2400 3540 2420 {lab=bot_n3b}
N 3540 2420 3540 2440 {lab=bot_n3b}
N 3660 2240 3720 2240 {lab=bot_n3b}
N 2400 2120 2800 2120 {lab=top_n}
N 0 200 0 840 {lab=top_p}
N 400 840 460 840 {lab=top_p}
N 460 1600 520 1600 {lab=bot_p2a}
N 520 1600 580 1600 {lab=bot_p2a}
N 1080 1600 1140 1600 {lab=bot_p2b}
N 1140 1600 1200 1600 {lab=bot_p2b}
N 400 1480 460 1480 {lab=top_p}
N 460 2240 520 2240 {lab=bot_p3a}
N 1320 2240 1380 2240 {lab=bot_p3b}
N 400 2120 460 2120 {lab=top_p}
N 2400 200 2400 840 {lab=top_n}
N 2800 840 2860 840 {lab=top_n}
N 2860 1600 2920 1600 {lab=bot_n2a}
N 2920 1600 2980 1600 {lab=bot_n2a}
N 3480 1600 3540 1600 {lab=bot_n2b}
N 3540 1600 3600 1600 {lab=bot_n2b}
N 2800 1480 2860 1480 {lab=top_n}
N 2860 2240 2920 2240 {lab=bot_n3a}
N 3720 2240 3780 2240 {lab=bot_n3b}
N 2800 2120 2860 2120 {lab=top_n}
N 0 840 0 1480 {lab=top_p}
N 0 1480 0 2120 {lab=top_p}
N 460 840 900 840 {lab=top_p}
N 900 840 960 840 {lab=top_p}
N 460 1480 520 1480 {lab=top_p}
N 520 2240 580 2240 {lab=bot_p3a}
N 1380 2240 1440 2240 {lab=bot_p3b}
N 460 2120 520 2120 {lab=top_p}
N 2400 840 2400 1480 {lab=top_n}
N 2400 1480 2400 2120 {lab=top_n}
N 2860 840 3300 840 {lab=top_n}
N 3300 840 3360 840 {lab=top_n}
N 2860 1480 2920 1480 {lab=top_n}
N 2920 2240 2980 2240 {lab=bot_n3a}
N 3780 2240 3840 2240 {lab=bot_n3b}
N 2860 2120 2920 2120 {lab=top_n}
N 520 1480 580 1480 {lab=top_p}
N 580 2240 640 2240 {lab=bot_p3a}
N 1440 2240 1500 2240 {lab=bot_p3b}
N 520 2120 580 2120 {lab=top_p}
N 2920 1480 2980 1480 {lab=top_n}
N 2980 2240 3040 2240 {lab=bot_n3a}
N 3840 2240 3900 2240 {lab=bot_n3b}
N 2920 2120 2980 2120 {lab=top_n}
N 580 1480 1020 1480 {lab=top_p}
N 640 2240 700 2240 {lab=bot_p3a}
N 1500 2240 1560 2240 {lab=bot_p3b}
N 580 2120 640 2120 {lab=top_p}
N 2980 1480 3420 1480 {lab=top_n}
N 3040 2240 3100 2240 {lab=bot_n3a}
N 3900 2240 3960 2240 {lab=bot_n3b}
N 2980 2120 3040 2120 {lab=top_n}
N 1020 1480 1080 1480 {lab=top_p}
N 700 2240 760 2240 {lab=bot_p3a}
N 760 2240 820 2240 {lab=bot_p3a}
N 1560 2240 1620 2240 {lab=bot_p3b}
N 1620 2240 1680 2240 {lab=bot_p3b}
N 640 2120 700 2120 {lab=top_p}
N 3420 1480 3480 1480 {lab=top_n}
N 3100 2240 3160 2240 {lab=bot_n3a}
N 3160 2240 3220 2240 {lab=bot_n3a}
N 3960 2240 4020 2240 {lab=bot_n3b}
N 4020 2240 4080 2240 {lab=bot_n3b}
N 3040 2120 3100 2120 {lab=top_n}
N 1080 1480 1140 1480 {lab=top_p}
N 1140 1480 1200 1480 {lab=top_p}
N 700 2120 760 2120 {lab=top_p}
N 3480 1480 3540 1480 {lab=top_n}
N 3540 1480 3600 1480 {lab=top_n}
N 3100 2120 3160 2120 {lab=top_n}
N 760 2120 820 2120 {lab=top_p}
N 3160 2120 3220 2120 {lab=top_n}
N 820 2120 1260 2120 {lab=top_p}
N 3220 2120 3660 2120 {lab=top_n}
N 1260 2120 1320 2120 {lab=top_p}
N 3660 2120 3720 2120 {lab=top_n}
N 1320 2120 1380 2120 {lab=top_p}
N 3720 2120 3780 2120 {lab=top_n}
N 1380 2120 1440 2120 {lab=top_p}
N 3780 2120 3840 2120 {lab=top_n}
N 1440 2120 1500 2120 {lab=top_p}
N 3840 2120 3900 2120 {lab=top_n}
N 1500 2120 1560 2120 {lab=top_p}
N 3900 2120 3960 2120 {lab=top_n}
N 1560 2120 1620 2120 {lab=top_p}
N 1620 2120 1680 2120 {lab=top_p}
N 3960 2120 4020 2120 {lab=top_n}
N 4020 2120 4080 2120 {lab=top_n}
C {lab_pin.sym} -60 -260 1 0 {name=l1 lab=PH1D}
C {lab_pin.sym} -60 -180 3 0 {name=l2 lab=VSSD}
C {lab_pin.sym} 140 -120 0 0 {name=l3 lab=PH2}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=VSSD}
C {lab_pin.sym} 200 -70 3 0 {name=l5 lab=VCMI}
C {lab_pin.sym} 0 2120 0 0 {name=l6 lab=top_p}
C {lab_pin.sym} 400 500 0 1 {name=l7 lab=bot_p0a}
C {lab_pin.sym} 280 400 1 0 {name=l8 lab=VREFP}
C {lab_pin.sym} 280 600 3 0 {name=l9 lab=VREFN}
C {lab_pin.sym} 300 450 0 1 {name=l10 lab=VDDD}
C {lab_pin.sym} 300 550 0 1 {name=l11 lab=VSSD}
C {lab_pin.sym} 840 500 0 1 {name=l12 lab=bot_p0b}
C {lab_pin.sym} 720 400 1 0 {name=l13 lab=VREFP}
C {lab_pin.sym} 720 600 3 0 {name=l14 lab=VREFN}
C {lab_pin.sym} 740 450 0 1 {name=l15 lab=VDDD}
C {lab_pin.sym} 740 550 0 1 {name=l16 lab=VSSD}
C {lab_pin.sym} 400 1140 0 1 {name=l17 lab=bot_p1a}
C {lab_pin.sym} 280 1040 1 0 {name=l18 lab=VREFP}
C {lab_pin.sym} 280 1240 3 0 {name=l19 lab=VREFN}
C {lab_pin.sym} 300 1090 0 1 {name=l20 lab=VDDD}
C {lab_pin.sym} 300 1190 0 1 {name=l21 lab=VSSD}
C {lab_pin.sym} 900 1140 0 1 {name=l22 lab=bot_p1b}
C {lab_pin.sym} 780 1040 1 0 {name=l23 lab=VREFP}
C {lab_pin.sym} 780 1240 3 0 {name=l24 lab=VREFN}
C {lab_pin.sym} 800 1090 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 800 1190 0 1 {name=l26 lab=VSSD}
C {lab_pin.sym} 400 1780 0 1 {name=l27 lab=bot_p2a}
C {lab_pin.sym} 280 1680 1 0 {name=l28 lab=VREFP}
C {lab_pin.sym} 280 1880 3 0 {name=l29 lab=VREFN}
C {lab_pin.sym} 300 1730 0 1 {name=l30 lab=VDDD}
C {lab_pin.sym} 300 1830 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 1020 1780 0 1 {name=l32 lab=bot_p2b}
C {lab_pin.sym} 900 1680 1 0 {name=l33 lab=VREFP}
C {lab_pin.sym} 900 1880 3 0 {name=l34 lab=VREFN}
C {lab_pin.sym} 920 1730 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 920 1830 0 1 {name=l36 lab=VSSD}
C {lab_pin.sym} 400 2420 0 1 {name=l37 lab=bot_p3a}
C {lab_pin.sym} 280 2320 1 0 {name=l38 lab=VREFP}
C {lab_pin.sym} 280 2520 3 0 {name=l39 lab=VREFN}
C {lab_pin.sym} 300 2370 0 1 {name=l40 lab=VDDD}
C {lab_pin.sym} 300 2470 0 1 {name=l41 lab=VSSD}
C {lab_pin.sym} 1260 2420 0 1 {name=l42 lab=bot_p3b}
C {lab_pin.sym} 1140 2320 1 0 {name=l43 lab=VREFP}
C {lab_pin.sym} 1140 2520 3 0 {name=l44 lab=VREFN}
C {lab_pin.sym} 1160 2370 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 1160 2470 0 1 {name=l46 lab=VSSD}
C {lab_pin.sym} 2340 -260 1 0 {name=l47 lab=PH1D}
C {lab_pin.sym} 2340 -180 3 0 {name=l48 lab=VSSD}
C {lab_pin.sym} 2540 -120 0 0 {name=l49 lab=PH2}
C {lab_pin.sym} 2620 -120 0 1 {name=l50 lab=VSSD}
C {lab_pin.sym} 2600 -70 3 0 {name=l51 lab=VCMI}
C {lab_pin.sym} 2400 2120 0 0 {name=l52 lab=top_n}
C {lab_pin.sym} 2800 500 0 1 {name=l53 lab=bot_n0a}
C {lab_pin.sym} 2680 400 1 0 {name=l54 lab=VREFP}
C {lab_pin.sym} 2680 600 3 0 {name=l55 lab=VREFN}
C {lab_pin.sym} 2700 450 0 1 {name=l56 lab=VDDD}
C {lab_pin.sym} 2700 550 0 1 {name=l57 lab=VSSD}
C {lab_pin.sym} 3240 500 0 1 {name=l58 lab=bot_n0b}
C {lab_pin.sym} 3120 400 1 0 {name=l59 lab=VREFP}
C {lab_pin.sym} 3120 600 3 0 {name=l60 lab=VREFN}
C {lab_pin.sym} 3140 450 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} 3140 550 0 1 {name=l62 lab=VSSD}
C {lab_pin.sym} 2800 1140 0 1 {name=l63 lab=bot_n1a}
C {lab_pin.sym} 2680 1040 1 0 {name=l64 lab=VREFP}
C {lab_pin.sym} 2680 1240 3 0 {name=l65 lab=VREFN}
C {lab_pin.sym} 2700 1090 0 1 {name=l66 lab=VDDD}
C {lab_pin.sym} 2700 1190 0 1 {name=l67 lab=VSSD}
C {lab_pin.sym} 3300 1140 0 1 {name=l68 lab=bot_n1b}
C {lab_pin.sym} 3180 1040 1 0 {name=l69 lab=VREFP}
C {lab_pin.sym} 3180 1240 3 0 {name=l70 lab=VREFN}
C {lab_pin.sym} 3200 1090 0 1 {name=l71 lab=VDDD}
C {lab_pin.sym} 3200 1190 0 1 {name=l72 lab=VSSD}
C {lab_pin.sym} 2800 1780 0 1 {name=l73 lab=bot_n2a}
C {lab_pin.sym} 2680 1680 1 0 {name=l74 lab=VREFP}
C {lab_pin.sym} 2680 1880 3 0 {name=l75 lab=VREFN}
C {lab_pin.sym} 2700 1730 0 1 {name=l76 lab=VDDD}
C {lab_pin.sym} 2700 1830 0 1 {name=l77 lab=VSSD}
C {lab_pin.sym} 3420 1780 0 1 {name=l78 lab=bot_n2b}
C {lab_pin.sym} 3300 1680 1 0 {name=l79 lab=VREFP}
C {lab_pin.sym} 3300 1880 3 0 {name=l80 lab=VREFN}
C {lab_pin.sym} 3320 1730 0 1 {name=l81 lab=VDDD}
C {lab_pin.sym} 3320 1830 0 1 {name=l82 lab=VSSD}
C {lab_pin.sym} 2800 2420 0 1 {name=l83 lab=bot_n3a}
C {lab_pin.sym} 2680 2320 1 0 {name=l84 lab=VREFP}
C {lab_pin.sym} 2680 2520 3 0 {name=l85 lab=VREFN}
C {lab_pin.sym} 2700 2370 0 1 {name=l86 lab=VDDD}
C {lab_pin.sym} 2700 2470 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 3660 2420 0 1 {name=l88 lab=bot_n3b}
C {lab_pin.sym} 3540 2320 1 0 {name=l89 lab=VREFP}
C {lab_pin.sym} 3540 2520 3 0 {name=l90 lab=VREFN}
C {lab_pin.sym} 3560 2370 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 3560 2470 0 1 {name=l92 lab=VSSD}
