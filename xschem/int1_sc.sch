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
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=VCM}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=X2P}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=X2N}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -600 -340 0 0 {name=p9 lab=SUMN}
C {iopin.sym} -600 -320 0 0 {name=p10 lab=OUTP}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -600 -280 0 0 {name=p12 lab=PH1D}
C {ipin.sym} -600 -260 0 0 {name=p13 lab=PH2}
C {ipin.sym} -600 -240 0 0 {name=p14 lab=PH2E}
C {ipin.sym} -600 -220 0 0 {name=p15 lab=RST}
T {int1_sc    integrator 1 branches, feedback and reset} -600 -600 0 0 0.4 0.4 {}
T {Input and resonator charge move at PH1D; SUMP and SUMN are the OTA inputs} -600 -560 0 0 0.25 0.25 {}
T {side P} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MI1p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l16 sig_type=std_logic lab=INP}
C {lab_pin.sym} -220 -300 0 0 {name=l17 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -180 -270 0 1 {name=l18 sig_type=std_logic lab=iap}
C {lab_pin.sym} -180 -300 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {input sample, 240 ohm at tt} -140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MI2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l20 sig_type=std_logic lab=iap}
C {lab_pin.sym} -20 -300 0 0 {name=l21 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 20 -270 0 1 {name=l22 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 -300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CSp model=cap_cmim w=28.24u l=28.24u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l24 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 200 -270 0 1 {name=l25 sig_type=std_logic lab=iap}
T {Cs1 1.2 pF, 60 DAC half units} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MI3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l26 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 420 -270 0 1 {name=l28 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {opens first, bottom-plate sampling} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MI4p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l30 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 620 -270 0 1 {name=l32 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MG1p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l34 sig_type=std_logic lab=X2P}
C {lab_pin.sym} -220 -100 0 0 {name=l35 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -180 -70 0 1 {name=l36 sig_type=std_logic lab=gap}
C {lab_pin.sym} -180 -100 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {x2 up to 0.46 V, L 0.3 keeps overdrive} -140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MG2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l38 sig_type=std_logic lab=gap}
C {lab_pin.sym} -20 -100 0 0 {name=l39 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 20 -70 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CGp model=cap_cmim w=23.04u l=23.04u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l42 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 200 -70 0 1 {name=l43 sig_type=std_logic lab=gap}
T {Cg 0.8 pF, g c = 2 with integrator 2} 260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MG3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l44 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 380 -100 0 0 {name=l45 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 420 -70 0 1 {name=l46 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 -100 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MG4p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l48 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 580 -100 0 0 {name=l49 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 620 -70 0 1 {name=l50 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 -100 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {crossed, so the resonator feeds back negatively} 660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CFp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l52 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 -270 0 1 {name=l53 sig_type=std_logic lab=OUTP}
T {Cf1 1.0 pF, x1 16 mV a side per level} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 -300 0 0 {name=l55 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 -270 0 1 {name=l56 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1120 -300 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {reset shorts Cf1, so the OTA stays in unity-gain feedback} 1160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l58 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1080 -100 0 0 {name=l59 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 -70 0 1 {name=l60 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1120 -100 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {and pulls the summing node toward VCMI} 1160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CWp model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l62 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1300 -270 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {summing node wiring} 1360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=COp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l64 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 -70 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {side N} -300 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MI1n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l66 sig_type=std_logic lab=INN}
C {lab_pin.sym} -220 400 0 0 {name=l67 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -180 430 0 1 {name=l68 sig_type=std_logic lab=ian}
C {lab_pin.sym} -180 400 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l70 sig_type=std_logic lab=ian}
C {lab_pin.sym} -20 400 0 0 {name=l71 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 20 430 0 1 {name=l72 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CSn model=cap_cmim w=28.24u l=28.24u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l74 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 200 430 0 1 {name=l75 sig_type=std_logic lab=ian}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MI3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l76 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 380 400 0 0 {name=l77 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 420 430 0 1 {name=l78 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 400 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MI4n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l80 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 580 400 0 0 {name=l81 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 620 430 0 1 {name=l82 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 400 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MG1n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l84 sig_type=std_logic lab=X2N}
C {lab_pin.sym} -220 600 0 0 {name=l85 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -180 630 0 1 {name=l86 sig_type=std_logic lab=gan}
C {lab_pin.sym} -180 600 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MG2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l88 sig_type=std_logic lab=gan}
C {lab_pin.sym} -20 600 0 0 {name=l89 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 20 630 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CGn model=cap_cmim w=23.04u l=23.04u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l92 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 200 630 0 1 {name=l93 sig_type=std_logic lab=gan}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MG3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l94 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 380 600 0 0 {name=l95 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 420 630 0 1 {name=l96 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 600 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MG4n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l98 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 580 600 0 0 {name=l99 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 620 630 0 1 {name=l100 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 600 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CFn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l102 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 430 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l104 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 400 0 0 {name=l105 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 430 0 1 {name=l106 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 400 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l108 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1080 600 0 0 {name=l109 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 630 0 1 {name=l110 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1120 600 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CWn model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l112 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1300 430 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=COn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l114 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1300 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
