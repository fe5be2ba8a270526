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
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=VCM}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=X1P}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=X1N}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=SUMP}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=SUMN}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -600 -340 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -600 -320 0 0 {name=p10 lab=PH1}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=PH1E}
C {ipin.sym} -600 -280 0 0 {name=p12 lab=PH2}
C {ipin.sym} -600 -260 0 0 {name=p13 lab=RST}
T {int2_sc    integrator 2 branch, feedback and reset} -600 -600 0 0 0.4 0.4 {}
T {Samples x1 at the end of phase 1 and integrates in phase 2} -600 -560 0 0 0.25 0.25 {}
T {side P} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MS1p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l14 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -220 -300 0 0 {name=l15 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 -270 0 1 {name=l16 sig_type=std_logic lab=sap}
C {lab_pin.sym} -180 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MS2p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l18 sig_type=std_logic lab=sap}
C {lab_pin.sym} -20 -300 0 0 {name=l19 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 -270 0 1 {name=l20 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {returns to the common mode of x1} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CSp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l22 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 200 -270 0 1 {name=l23 sig_type=std_logic lab=sap}
T {Cs2 1.0 pF} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MS3p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l24 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 380 -300 0 0 {name=l25 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 -270 0 1 {name=l26 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 -300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MS4p l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l28 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 580 -300 0 0 {name=l29 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 -270 0 1 {name=l30 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 -300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CFp model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l32 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 -270 0 1 {name=l33 sig_type=std_logic lab=OUTP}
T {Cf2 0.4 pF, Cs2/Cf2 = 2.5 sets x2 at 40 mV a side per level} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 -300 0 0 {name=l35 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 -270 0 1 {name=l36 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1120 -300 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l38 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1080 -100 0 0 {name=l39 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 -70 0 1 {name=l40 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1120 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=CWp model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l42 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1300 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=COp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l44 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 -70 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {side N} -300 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MS1n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l46 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -220 200 0 0 {name=l47 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 230 0 1 {name=l48 sig_type=std_logic lab=san}
C {lab_pin.sym} -180 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS2n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l50 sig_type=std_logic lab=san}
C {lab_pin.sym} -20 200 0 0 {name=l51 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 230 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CSn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l54 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 200 230 0 1 {name=l55 sig_type=std_logic lab=san}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS3n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l56 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 380 200 0 0 {name=l57 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 230 0 1 {name=l58 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS4n l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l60 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 580 200 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 230 0 1 {name=l62 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CFn model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l64 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 230 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l66 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 200 0 0 {name=l67 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 230 0 1 {name=l68 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l70 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1080 400 0 0 {name=l71 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1120 430 0 1 {name=l72 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1120 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=CWn model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l74 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1300 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=COn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l76 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1300 430 0 1 {name=l77 sig_type=std_logic lab=VSS}
