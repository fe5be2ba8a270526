v {xschem version=3.4.8RC file_version=1.3
* ------------------------------------------------------------------------------
* int2_sc.sch    integrator 2 branch, feedback and reset
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {int2_sc    integrator 2 branch, feedback and reset} -600 -800.0 0 0 0.4 0.4 {}
T {Samples x1 at the end of phase 1 and integrates in phase 2} -600 -760.0 0 0 0.25 0.25 {}
T {side P} -300 -520 0 0 0.3 0.3 {}
T {side N} -300 80 0 0 0.3 0.3 {}
C {iopin.sym} -700 -240 0 0 {name=p1 lab=VSS}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -700 -300 0 0 {name=p3 lab=VCM}
C {ipin.sym} -290 -300 0 0 {name=p4 lab=X1P}
C {ipin.sym} -290 300 0 0 {name=p5 lab=X1N}
C {iopin.sym} 750 340 3 0 {name=p6 lab=SUMP}
C {iopin.sym} 750 -260 3 0 {name=p7 lab=SUMN}
C {iopin.sym} 1230 -300 2 0 {name=p8 lab=OUTP}
C {iopin.sym} 1230 300 2 0 {name=p9 lab=OUTN}
C {ipin.sym} -700 -420 0 0 {name=p10 lab=PH1}
C {ipin.sym} -700 -390 0 0 {name=p11 lab=PH1E}
C {ipin.sym} -700 -360 0 0 {name=p12 lab=PH2}
C {ipin.sym} -700 -330 0 0 {name=p13 lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -320 3 1 {name=MS1p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 -220 0 0 {name=MS2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {returns to the common mode of x1} -40 -182 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 1 0 {name=CSp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {Cs2 1.0 pF} 120 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -220 0 0 {name=MS3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 3 1 {name=MS4p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 930 -450 3 0 {name=CFp model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
T {Cf2 0.4 pF, Cs2/Cf2 = 2.5 sets x2 at 40 mV a side per level} 890 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 -560 1 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 -220 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -220 0 0 {name=CWp model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1130 -220 0 0 {name=COp model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 280 3 1 {name=MS1n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 380 0 0 {name=MS2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 300 1 0 {name=CSn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 380 0 0 {name=MS3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 3 1 {name=MS4n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 930 150 3 0 {name=CFn model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 40 1 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 380 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 380 0 0 {name=CWn model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1130 380 0 0 {name=COn model=cparasitic C=30f spiceprefix=X}
N -200 -360 -200 -340 {lab=PH1}
N -200 -300 -200 -280 {lab=VSS}
N -290 -300 -230 -300 {lab=X1P}
N -170 -300 -50 -300 {}
N -50 -300 70 -300 {}
N -50 -300 -50 -250 {}
N -110 -220 -90 -220 {lab=PH2}
N -50 -220 -30 -220 {lab=VSS}
N -50 -190 -50 -170 {lab=VCM}
N 400 -360 400 -340 {lab=PH2}
N 400 -300 400 -280 {lab=VSS}
N 130 -300 250 -300 {}
N 250 -300 370 -300 {}
N 250 -300 250 -250 {}
N 190 -220 210 -220 {lab=PH1E}
N 250 -220 270 -220 {lab=VSS}
N 250 -190 250 -170 {lab=VCMI}
N 430 -300 510 -300 {lab=SUMN}
N 510 -300 660 -300 {lab=SUMN}
N 660 -300 750 -300 {lab=SUMN}
N 750 -300 830 -300 {lab=SUMN}
N 510 -300 510 -250 {lab=SUMN}
N 450 -220 470 -220 {lab=RST}
N 510 -220 530 -220 {lab=VSS}
N 510 -190 510 -170 {lab=VCMI}
N 660 -300 660 -250 {lab=SUMN}
N 660 -190 660 -170 {lab=VSS}
N 830 -540 830 -450 {lab=SUMN}
N 830 -450 830 -300 {lab=SUMN}
N 830 -450 900 -450 {lab=SUMN}
N 830 -540 900 -540 {lab=SUMN}
N 930 -600 930 -580 {lab=RST}
N 930 -540 930 -520 {lab=VSS}
N 960 -540 1030 -540 {lab=OUTP}
N 960 -450 1030 -450 {lab=OUTP}
N 1030 -540 1030 -450 {lab=OUTP}
N 1030 -450 1030 -300 {lab=OUTP}
N 1030 -300 1130 -300 {lab=OUTP}
N 1130 -300 1230 -300 {lab=OUTP}
N 1130 -300 1130 -250 {lab=OUTP}
N 1130 -190 1130 -170 {lab=VSS}
N 750 -300 750 -260 {lab=SUMN}
N -200 240 -200 260 {lab=PH1}
N -200 300 -200 320 {lab=VSS}
N -290 300 -230 300 {lab=X1N}
N -170 300 -50 300 {}
N -50 300 70 300 {}
N -50 300 -50 350 {}
N -110 380 -90 380 {lab=PH2}
N -50 380 -30 380 {lab=VSS}
N -50 410 -50 430 {lab=VCM}
N 400 240 400 260 {lab=PH2}
N 400 300 400 320 {lab=VSS}
N 130 300 250 300 {}
N 250 300 370 300 {}
N 250 300 250 350 {}
N 190 380 210 380 {lab=PH1E}
N 250 380 270 380 {lab=VSS}
N 250 410 250 430 {lab=VCMI}
N 430 300 510 300 {lab=SUMP}
N 510 300 660 300 {lab=SUMP}
N 660 300 750 300 {lab=SUMP}
N 750 300 830 300 {lab=SUMP}
N 510 300 510 350 {lab=SUMP}
N 450 380 470 380 {lab=RST}
N 510 380 530 380 {lab=VSS}
N 510 410 510 430 {lab=VCMI}
N 660 300 660 350 {lab=SUMP}
N 660 410 660 430 {lab=VSS}
N 830 60 830 150 {lab=SUMP}
N 830 150 830 300 {lab=SUMP}
N 830 150 900 150 {lab=SUMP}
N 830 60 900 60 {lab=SUMP}
N 930 0 930 20 {lab=RST}
N 930 60 930 80 {lab=VSS}
N 960 60 1030 60 {lab=OUTN}
N 960 150 1030 150 {lab=OUTN}
N 1030 60 1030 150 {lab=OUTN}
N 1030 150 1030 300 {lab=OUTN}
N 1030 300 1130 300 {lab=OUTN}
N 1130 300 1230 300 {lab=OUTN}
N 1130 300 1130 350 {lab=OUTN}
N 1130 410 1130 430 {lab=VSS}
N 750 300 750 340 {lab=SUMP}
C {lab_pin.sym} -200 -360 1 0 {name=l1 lab=PH1}
C {lab_pin.sym} -200 -280 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} -110 -220 0 0 {name=l3 lab=PH2}
C {lab_pin.sym} -30 -220 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -50 -170 3 0 {name=l5 lab=VCM}
C {lab_pin.sym} 400 -360 1 0 {name=l6 lab=PH2}
C {lab_pin.sym} 400 -280 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 190 -220 0 0 {name=l8 lab=PH1E}
C {lab_pin.sym} 270 -220 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 250 -170 3 0 {name=l10 lab=VCMI}
C {lab_pin.sym} 450 -220 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 530 -220 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 510 -170 3 0 {name=l13 lab=VCMI}
C {lab_pin.sym} 660 -170 3 0 {name=l14 lab=VSS}
C {lab_pin.sym} 930 -600 1 0 {name=l15 lab=RST}
C {lab_pin.sym} 930 -520 3 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1130 -170 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} -200 240 1 0 {name=l18 lab=PH1}
C {lab_pin.sym} -200 320 3 0 {name=l19 lab=VSS}
C {lab_pin.sym} -110 380 0 0 {name=l20 lab=PH2}
C {lab_pin.sym} -30 380 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -50 430 3 0 {name=l22 lab=VCM}
C {lab_pin.sym} 400 240 1 0 {name=l23 lab=PH2}
C {lab_pin.sym} 400 320 3 0 {name=l24 lab=VSS}
C {lab_pin.sym} 190 380 0 0 {name=l25 lab=PH1E}
C {lab_pin.sym} 270 380 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 250 430 3 0 {name=l27 lab=VCMI}
C {lab_pin.sym} 450 380 0 0 {name=l28 lab=RST}
C {lab_pin.sym} 530 380 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 510 430 3 0 {name=l30 lab=VCMI}
C {lab_pin.sym} 660 430 3 0 {name=l31 lab=VSS}
C {lab_pin.sym} 930 0 1 0 {name=l32 lab=RST}
C {lab_pin.sym} 930 80 3 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1130 430 3 0 {name=l34 lab=VSS}
