v {xschem version=3.4.8RC file_version=1.3
* ------------------------------------------------------------------------------
* int1_sc.sch    integrator 1 branches, feedback and reset
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {int1_sc    integrator 1 branches, feedback and reset} -600 -800.0 0 0 0.4 0.4 {}
T {Input and resonator charge move at PH1D; SUMP and SUMN are the OTA inputs} -600 -760.0 0 0 0.25 0.25 {}
T {side P} -300 -520 0 0 0.3 0.3 {}
T {side N} -300 280 0 0 0.3 0.3 {}
C {iopin.sym} -700 -240 0 0 {name=p1 lab=VSS}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -700 -300 0 0 {name=p3 lab=VCM}
C {ipin.sym} -290 -300 0 0 {name=p4 lab=INP}
C {ipin.sym} -290 500 0 0 {name=p5 lab=INN}
C {ipin.sym} -290 -40 0 0 {name=p6 lab=X2P}
C {ipin.sym} -290 760 0 0 {name=p7 lab=X2N}
C {iopin.sym} 750 540 3 0 {name=p8 lab=SUMP}
C {iopin.sym} 750 -260 3 0 {name=p9 lab=SUMN}
C {iopin.sym} 1230 -300 2 0 {name=p10 lab=OUTP}
C {iopin.sym} 1230 500 2 0 {name=p11 lab=OUTN}
C {ipin.sym} -700 -420 0 0 {name=p12 lab=PH1D}
C {ipin.sym} -700 -390 0 0 {name=p13 lab=PH2}
C {ipin.sym} -700 -360 0 0 {name=p14 lab=PH2E}
C {ipin.sym} -700 -330 0 0 {name=p15 lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -320 3 1 {name=MI1p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input sample, 240 ohm at tt} -210 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 -220 0 0 {name=MI2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -300 1 0 {name=CSp model=cap_cmim w=28.24u l=28.24u m=1 spiceprefix=X}
T {Cs1 1.2 pF, 60 DAC half units} 120 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -220 0 0 {name=MI3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens first, bottom-plate sampling} 260 -182 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 3 1 {name=MI4p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 3 1 {name=MG1p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x2 up to 0.46 V, L 0.3 keeps overdrive} -210 -22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 40 0 0 {name=MG2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -40 1 0 {name=CGp model=cap_cmim w=23.04u l=23.04u m=1 spiceprefix=X}
T {Cg 0.8 pF, g c = 2 with integrator 2} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 40 0 0 {name=MG3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 3 1 {name=MG4p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {crossed, so the resonator feeds back negatively} 390 -22 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 930 -450 3 0 {name=CFp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {Cf1 1.0 pF, x1 16 mV a side per level} 890 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 -560 1 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset shorts Cf1, so the OTA stays in unity-gain feedback} 1010 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 -220 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {and pulls the summing node toward VCMI} 450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 -220 0 0 {name=CWp model=cparasitic C=50f spiceprefix=X}
T {summing node wiring} 680 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1130 -220 0 0 {name=COp model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 480 3 1 {name=MI1n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 580 0 0 {name=MI2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 500 1 0 {name=CSn model=cap_cmim w=28.24u l=28.24u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 580 0 0 {name=MI3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 3 1 {name=MI4n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 740 3 1 {name=MG1n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 840 0 0 {name=MG2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 760 1 0 {name=CGn model=cap_cmim w=23.04u l=23.04u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 840 0 0 {name=MG3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 3 1 {name=MG4n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 930 350 3 0 {name=CFn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 240 1 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 580 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 580 0 0 {name=CWn model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1130 580 0 0 {name=COn model=cparasitic C=30f spiceprefix=X}
N -200 -360 -200 -340 {lab=PH2}
N -200 -300 -200 -280 {lab=VSS}
N -290 -300 -230 -300 {lab=INP}
N -170 -300 -50 -300 {}
N -50 -300 70 -300 {}
N -50 -300 -50 -250 {}
N -110 -220 -90 -220 {lab=PH1D}
N -50 -220 -30 -220 {lab=VSS}
N -50 -190 -50 -170 {lab=VCMI}
N 400 -360 400 -340 {lab=PH1D}
N 400 -300 400 -280 {lab=VSS}
N 130 -300 250 -300 {}
N 250 -300 370 -300 {}
N 250 -300 250 -250 {}
N 190 -220 210 -220 {lab=PH2E}
N 250 -220 270 -220 {lab=VSS}
N 250 -190 250 -170 {lab=VCMI}
N -200 -100 -200 -80 {lab=PH2}
N -200 -40 -200 -20 {lab=VSS}
N -290 -40 -230 -40 {lab=X2P}
N -170 -40 -50 -40 {}
N -50 -40 70 -40 {}
N -50 -40 -50 10 {}
N -110 40 -90 40 {lab=PH1D}
N -50 40 -30 40 {lab=VSS}
N -50 70 -50 90 {lab=VCM}
N 400 -100 400 -80 {lab=PH1D}
N 400 -40 400 -20 {lab=VSS}
N 130 -40 250 -40 {}
N 250 -40 370 -40 {}
N 250 -40 250 10 {}
N 190 40 210 40 {lab=PH2E}
N 250 40 270 40 {lab=VSS}
N 250 70 250 90 {lab=VCMI}
N 430 -40 470 -40 {lab=SUMP}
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
N -200 440 -200 460 {lab=PH2}
N -200 500 -200 520 {lab=VSS}
N -290 500 -230 500 {lab=INN}
N -170 500 -50 500 {}
N -50 500 70 500 {}
N -50 500 -50 550 {}
N -110 580 -90 580 {lab=PH1D}
N -50 580 -30 580 {lab=VSS}
N -50 610 -50 630 {lab=VCMI}
N 400 440 400 460 {lab=PH1D}
N 400 500 400 520 {lab=VSS}
N 130 500 250 500 {}
N 250 500 370 500 {}
N 250 500 250 550 {}
N 190 580 210 580 {lab=PH2E}
N 250 580 270 580 {lab=VSS}
N 250 610 250 630 {lab=VCMI}
N -200 700 -200 720 {lab=PH2}
N -200 760 -200 780 {lab=VSS}
N -290 760 -230 760 {lab=X2N}
N -170 760 -50 760 {}
N -50 760 70 760 {}
N -50 760 -50 810 {}
N -110 840 -90 840 {lab=PH1D}
N -50 840 -30 840 {lab=VSS}
N -50 870 -50 890 {lab=VCM}
N 400 700 400 720 {lab=PH1D}
N 400 760 400 780 {lab=VSS}
N 130 760 250 760 {}
N 250 760 370 760 {}
N 250 760 250 810 {}
N 190 840 210 840 {lab=PH2E}
N 250 840 270 840 {lab=VSS}
N 250 870 250 890 {lab=VCMI}
N 430 760 470 760 {lab=SUMN}
N 430 500 510 500 {lab=SUMP}
N 510 500 660 500 {lab=SUMP}
N 660 500 750 500 {lab=SUMP}
N 750 500 830 500 {lab=SUMP}
N 510 500 510 550 {lab=SUMP}
N 450 580 470 580 {lab=RST}
N 510 580 530 580 {lab=VSS}
N 510 610 510 630 {lab=VCMI}
N 660 500 660 550 {lab=SUMP}
N 660 610 660 630 {lab=VSS}
N 830 260 830 350 {lab=SUMP}
N 830 350 830 500 {lab=SUMP}
N 830 350 900 350 {lab=SUMP}
N 830 260 900 260 {lab=SUMP}
N 930 200 930 220 {lab=RST}
N 930 260 930 280 {lab=VSS}
N 960 260 1030 260 {lab=OUTN}
N 960 350 1030 350 {lab=OUTN}
N 1030 260 1030 350 {lab=OUTN}
N 1030 350 1030 500 {lab=OUTN}
N 1030 500 1130 500 {lab=OUTN}
N 1130 500 1230 500 {lab=OUTN}
N 1130 500 1130 550 {lab=OUTN}
N 1130 610 1130 630 {lab=VSS}
N 750 500 750 540 {lab=SUMP}
C {lab_pin.sym} -200 -360 1 0 {name=l1 lab=PH2}
C {lab_pin.sym} -200 -280 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} -110 -220 0 0 {name=l3 lab=PH1D}
C {lab_pin.sym} -30 -220 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -50 -170 3 0 {name=l5 lab=VCMI}
C {lab_pin.sym} 400 -360 1 0 {name=l6 lab=PH1D}
C {lab_pin.sym} 400 -280 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 190 -220 0 0 {name=l8 lab=PH2E}
C {lab_pin.sym} 270 -220 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 250 -170 3 0 {name=l10 lab=VCMI}
C {lab_pin.sym} -200 -100 1 0 {name=l11 lab=PH2}
C {lab_pin.sym} -200 -20 3 0 {name=l12 lab=VSS}
C {lab_pin.sym} -110 40 0 0 {name=l13 lab=PH1D}
C {lab_pin.sym} -30 40 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -50 90 3 0 {name=l15 lab=VCM}
C {lab_pin.sym} 400 -100 1 0 {name=l16 lab=PH1D}
C {lab_pin.sym} 400 -20 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 190 40 0 0 {name=l18 lab=PH2E}
C {lab_pin.sym} 270 40 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 250 90 3 0 {name=l20 lab=VCMI}
C {lab_pin.sym} 470 -40 0 1 {name=l21 lab=SUMP}
C {lab_pin.sym} 450 -220 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 530 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 510 -170 3 0 {name=l24 lab=VCMI}
C {lab_pin.sym} 660 -170 3 0 {name=l25 lab=VSS}
C {lab_pin.sym} 930 -600 1 0 {name=l26 lab=RST}
C {lab_pin.sym} 930 -520 3 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1130 -170 3 0 {name=l28 lab=VSS}
C {lab_pin.sym} -200 440 1 0 {name=l29 lab=PH2}
C {lab_pin.sym} -200 520 3 0 {name=l30 lab=VSS}
C {lab_pin.sym} -110 580 0 0 {name=l31 lab=PH1D}
C {lab_pin.sym} -30 580 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -50 630 3 0 {name=l33 lab=VCMI}
C {lab_pin.sym} 400 440 1 0 {name=l34 lab=PH1D}
C {lab_pin.sym} 400 520 3 0 {name=l35 lab=VSS}
C {lab_pin.sym} 190 580 0 0 {name=l36 lab=PH2E}
C {lab_pin.sym} 270 580 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 250 630 3 0 {name=l38 lab=VCMI}
C {lab_pin.sym} -200 700 1 0 {name=l39 lab=PH2}
C {lab_pin.sym} -200 780 3 0 {name=l40 lab=VSS}
C {lab_pin.sym} -110 840 0 0 {name=l41 lab=PH1D}
C {lab_pin.sym} -30 840 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -50 890 3 0 {name=l43 lab=VCM}
C {lab_pin.sym} 400 700 1 0 {name=l44 lab=PH1D}
C {lab_pin.sym} 400 780 3 0 {name=l45 lab=VSS}
C {lab_pin.sym} 190 840 0 0 {name=l46 lab=PH2E}
C {lab_pin.sym} 270 840 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 250 890 3 0 {name=l48 lab=VCMI}
C {lab_pin.sym} 470 760 0 1 {name=l49 lab=SUMN}
C {lab_pin.sym} 450 580 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 530 580 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 510 630 3 0 {name=l52 lab=VCMI}
C {lab_pin.sym} 660 630 3 0 {name=l53 lab=VSS}
C {lab_pin.sym} 930 200 1 0 {name=l54 lab=RST}
C {lab_pin.sym} 930 280 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1130 630 3 0 {name=l56 lab=VSS}
