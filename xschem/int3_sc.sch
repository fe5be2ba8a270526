v {xschem version=3.4.8RC file_version=1.3
* ------------------------------------------------------------------------------
* int3_sc.sch    integrator 3 branches, feedforward and dither
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {int3_sc    integrator 3 branches, feedforward and dither} -700 -1040 0 0 0.4 0.4 {}
T {The output is the quantizer input y = x3 + x1 + u, 12.5 mV a side per level} -700 -1000 0 0 0.25 0.25 {}
T {holds the feedforward switch on outside reset} -260 -880 0 0 0.2 0.2 {}
T {enable inverters, shared by both sides} 340 -880 0 0 0.2 0.2 {}
T {side P} -300 -480 0 0 0.3 0.3 {}
T {c1 0.39 pF} 60 -360 0 0 0.2 0.2 {}
T {c2 0.16 pF} 60 -160 0 0 0.2 0.2 {}
T {b3 0.23 pF} 60 40 0 0 0.2 0.2 {}
T {d 0.78 pF, unswitched} 60 200 0 0 0.2 0.2 {}
T {always on outside reset} -260 402 0 0 0.2 0.2 {}
T {reset leaves no charge on the feedforward capacitor} 0 530 0 0 0.2 0.2 {}
T {feedforward 0.94 pF} 60 320 0 0 0.2 0.2 {}
T {nor2 of the inverted enable and the inverted sign (the sign itself on the N side).} -300 440 0 0 0.2 0.2 {}
T {An idle plate is held at VSSD to keep the digital supply off the summing nodes.} -300 460 0 0 0.2 0.2 {}
T {Unit drive: the largest plate (83 fF) settles well within a phase.} -300 480 0 0 0.2 0.2 {}
T {dither 1, 2 and 4 levels at 1.2 V, one level 12.5 mV a side (C VDDD = 25 mV x Cf3).} 180 820 0 0 0.2 0.2 {}
T {Steps of 2, 4 and 8 levels drove y past 16 levels on the tone cases of the model.} 180 840 0 0 0.2 0.2 {}
T {Cf3 1.0 pF} 980 -440 0 0 0.2 0.2 {}
T {wiring to 15 comparators} 1240 -180 0 0 0.2 0.2 {}
T {side N} -300 820 0 0 0.3 0.3 {}
T {c1 0.39 pF} 60 940 0 0 0.2 0.2 {}
T {c2 0.16 pF} 60 1140 0 0 0.2 0.2 {}
T {b3 0.23 pF} 60 1340 0 0 0.2 0.2 {}
T {d 0.78 pF, unswitched} 60 1500 0 0 0.2 0.2 {}
T {always on outside reset} -260 1702 0 0 0.2 0.2 {}
T {reset leaves no charge on the feedforward capacitor} 0 1830 0 0 0.2 0.2 {}
T {feedforward 0.94 pF} 60 1620 0 0 0.2 0.2 {}
T {nor2 of the inverted enable and the inverted sign (the sign itself on the N side).} -300 1740 0 0 0.2 0.2 {}
T {An idle plate is held at VSSD to keep the digital supply off the summing nodes.} -300 1760 0 0 0.2 0.2 {}
T {Unit drive: the largest plate (83 fF) settles well within a phase.} -300 1780 0 0 0.2 0.2 {}
T {dither 1, 2 and 4 levels at 1.2 V, one level 12.5 mV a side (C VDDD = 25 mV x Cf3).} 180 2120 0 0 0.2 0.2 {}
T {Steps of 2, 4 and 8 levels drove y past 16 levels on the tone cases of the model.} 180 2140 0 0 0.2 0.2 {}
T {Cf3 1.0 pF} 980 860 0 0 0.2 0.2 {}
T {wiring to 15 comparators} 1240 1120 0 0 0.2 0.2 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -800 -540 0 0 {name=p3 lab=VSS}
C {iopin.sym} -800 -510 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -800 -480 0 0 {name=p5 lab=VCM}
C {ipin.sym} -290 100 0 0 {name=p6 lab=INP}
C {ipin.sym} -290 1400 0 0 {name=p7 lab=INN}
C {ipin.sym} -290 -300 0 0 {name=p8 lab=X1P}
C {ipin.sym} -290 1000 0 0 {name=p9 lab=X1N}
C {ipin.sym} -290 -100 0 0 {name=p10 lab=X2P}
C {ipin.sym} -290 1200 0 0 {name=p11 lab=X2N}
C {iopin.sym} 520 -380 1 0 {name=p12 lab=SUMP}
C {iopin.sym} 520 920 1 0 {name=p13 lab=SUMN}
C {iopin.sym} 1320 -240 2 0 {name=p14 lab=OUTP}
C {iopin.sym} 1320 1060 2 0 {name=p15 lab=OUTN}
C {ipin.sym} -800 -450 0 0 {name=p16 lab=PH1}
C {ipin.sym} -800 -420 0 0 {name=p17 lab=PH1E}
C {ipin.sym} -800 -390 0 0 {name=p18 lab=PH2}
C {ipin.sym} -300 -820 0 0 {name=p19 lab=RST}
C {ipin.sym} 0 -820 0 0 {name=p20 lab=DSIGN}
C {ipin.sym} 300 -820 0 0 {name=p21 lab=DAMP0}
C {ipin.sym} 600 -820 0 0 {name=p22 lab=DAMP1}
C {ipin.sym} 900 -820 0 0 {name=p23 lab=DAMP2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -820 0 0 {name=xrn VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -820 0 0 {name=xsn VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -820 0 0 {name=xdn0 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -820 0 0 {name=xdn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -820 0 0 {name=xdn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -320 3 1 {name=MA1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 -220 0 0 {name=MA2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -300 1 0 {name=CAp model=cap_cmim w=16.08u l=16.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -220 0 0 {name=MA3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 3 1 {name=MA4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 3 1 {name=MB1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 -20 0 0 {name=MB2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -100 1 0 {name=CBp model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -20 0 0 {name=MB3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 3 1 {name=MB4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 3 1 {name=MC1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 180 0 0 {name=MC2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 100 1 0 {name=CCp model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 180 0 0 {name=MC3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 3 1 {name=MC4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 260 1 0 {name=CDp model=cap_cmim w=22.77u l=22.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 3 1 {name=MF1p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 460 0 0 {name=MF2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 380 1 0 {name=CEp model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 580 0 0 {name=xd0p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 580 1 0 {name=CT0p model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 680 0 0 {name=xd1p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 680 1 0 {name=CT1p model=cap_cmim w=5.22u l=5.22u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 780 0 0 {name=xd2p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 780 1 0 {name=CT2p model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 -360 3 0 {name=CFp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -500 1 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 -160 0 0 {name=CWp model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 -160 0 0 {name=COp model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 980 3 1 {name=MA1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 1080 0 0 {name=MA2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1000 1 0 {name=CAn model=cap_cmim w=16.08u l=16.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1080 0 0 {name=MA3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 3 1 {name=MA4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1180 3 1 {name=MB1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 1280 0 0 {name=MB2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1200 1 0 {name=CBn model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1280 0 0 {name=MB3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 3 1 {name=MB4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1380 3 1 {name=MC1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 1480 0 0 {name=MC2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1400 1 0 {name=CCn model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1480 0 0 {name=MC3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1380 3 1 {name=MC4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1560 1 0 {name=CDn model=cap_cmim w=22.77u l=22.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1660 3 1 {name=MF1n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 1760 0 0 {name=MF2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1680 1 0 {name=CEn model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 1880 0 0 {name=xd0n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 1880 1 0 {name=CT0n model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 1980 0 0 {name=xd1n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 1980 1 0 {name=CT1n model=cap_cmim w=5.22u l=5.22u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 2080 0 0 {name=xd2n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 100 2080 1 0 {name=CT2n model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 940 3 0 {name=CFn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 800 1 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1140 0 0 {name=CWn model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 1140 0 0 {name=COn model=cparasitic C=40f spiceprefix=X}
N -240 -820 -300 -820 {lab=RST}
N -160 -820 -120 -820 {lab=rstn}
N 60 -820 0 -820 {lab=DSIGN}
N 140 -820 180 -820 {lab=dsignn}
N 360 -820 300 -820 {lab=DAMP0}
N 440 -820 480 -820 {lab=dampn0}
N 660 -820 600 -820 {lab=DAMP1}
N 740 -820 780 -820 {lab=dampn1}
N 960 -820 900 -820 {lab=DAMP2}
N 1040 -820 1080 -820 {lab=dampn2}
N -200 -340 -200 -360 {lab=PH1}
N -200 -300 -200 -280 {lab=VSS}
N -230 -300 -290 -300 {lab=X1P}
N -50 -300 -50 -250 {}
N -90 -220 -110 -220 {lab=PH2}
N -50 -220 -30 -220 {lab=VSS}
N -50 -190 -50 -170 {lab=VCM}
N 250 -300 250 -250 {}
N 210 -220 190 -220 {lab=PH1E}
N 250 -220 270 -220 {lab=VSS}
N 250 -190 250 -170 {lab=VCMI}
N 400 -340 400 -360 {lab=PH2}
N 400 -300 400 -280 {lab=VSS}
N -200 -140 -200 -160 {lab=PH1}
N -200 -100 -200 -80 {lab=VSS}
N -230 -100 -290 -100 {lab=X2P}
N -50 -100 -50 -50 {}
N -90 -20 -110 -20 {lab=PH2}
N -50 -20 -30 -20 {lab=VSS}
N -50 10 -50 30 {lab=VCM}
N 250 -100 250 -50 {}
N 210 -20 190 -20 {lab=PH1E}
N 250 -20 270 -20 {lab=VSS}
N 250 10 250 30 {lab=VCMI}
N 400 -140 400 -160 {lab=PH2}
N 400 -100 400 -80 {lab=VSS}
N 430 -100 470 -100 {lab=SUMN}
N -200 60 -200 40 {lab=PH1}
N -200 100 -200 120 {lab=VSS}
N -230 100 -290 100 {lab=INP}
N -50 100 -50 150 {}
N -90 180 -110 180 {lab=PH2}
N -50 180 -30 180 {lab=VSS}
N -50 210 -50 230 {lab=VCMI}
N 250 100 250 150 {}
N 210 180 190 180 {lab=PH1E}
N 250 180 270 180 {lab=VSS}
N 250 210 250 230 {lab=VCMI}
N 400 60 400 40 {lab=PH2}
N 400 100 400 120 {lab=VSS}
N 70 260 10 260 {lab=X1P}
N -200 340 -200 320 {lab=rstn}
N -200 380 -200 400 {lab=VSS}
N -230 380 -290 380 {lab=INP}
N -50 380 -50 430 {}
N -90 460 -110 460 {lab=RST}
N -50 460 -30 460 {lab=VSS}
N -50 490 -50 510 {lab=VCMI}
N -160 560 -180 560 {lab=dampn0}
N -160 600 -180 600 {lab=dsignn}
N -40 580 70 580 {}
N -160 660 -180 660 {lab=dampn1}
N -160 700 -180 700 {lab=dsignn}
N -40 680 70 680 {}
N -160 760 -180 760 {lab=dampn2}
N -160 800 -180 800 {lab=dsignn}
N -40 780 70 780 {}
N 430 -300 520 -300 {lab=SUMP}
N 430 100 520 100 {lab=SUMP}
N 130 260 520 260 {lab=SUMP}
N 130 380 520 380 {lab=SUMP}
N 130 580 520 580 {lab=SUMP}
N 130 680 520 680 {lab=SUMP}
N 130 780 520 780 {lab=SUMP}
N 720 -240 720 -190 {lab=SUMN}
N 680 -160 660 -160 {lab=RST}
N 720 -160 740 -160 {lab=VSS}
N 720 -130 720 -110 {lab=VCMI}
N 840 -240 840 -190 {lab=SUMN}
N 840 -130 840 -110 {lab=VSS}
N 920 -360 990 -360 {lab=SUMN}
N 920 -480 990 -480 {lab=SUMN}
N 1020 -520 1020 -540 {lab=RST}
N 1020 -480 1020 -460 {lab=VSS}
N 1050 -480 1120 -480 {lab=OUTP}
N 1050 -360 1120 -360 {lab=OUTP}
N 1220 -240 1220 -190 {lab=OUTP}
N 1220 -130 1220 -110 {lab=VSS}
N -200 960 -200 940 {lab=PH1}
N -200 1000 -200 1020 {lab=VSS}
N -230 1000 -290 1000 {lab=X1N}
N -50 1000 -50 1050 {}
N -90 1080 -110 1080 {lab=PH2}
N -50 1080 -30 1080 {lab=VSS}
N -50 1110 -50 1130 {lab=VCM}
N 250 1000 250 1050 {}
N 210 1080 190 1080 {lab=PH1E}
N 250 1080 270 1080 {lab=VSS}
N 250 1110 250 1130 {lab=VCMI}
N 400 960 400 940 {lab=PH2}
N 400 1000 400 1020 {lab=VSS}
N -200 1160 -200 1140 {lab=PH1}
N -200 1200 -200 1220 {lab=VSS}
N -230 1200 -290 1200 {lab=X2N}
N -50 1200 -50 1250 {}
N -90 1280 -110 1280 {lab=PH2}
N -50 1280 -30 1280 {lab=VSS}
N -50 1310 -50 1330 {lab=VCM}
N 250 1200 250 1250 {}
N 210 1280 190 1280 {lab=PH1E}
N 250 1280 270 1280 {lab=VSS}
N 250 1310 250 1330 {lab=VCMI}
N 400 1160 400 1140 {lab=PH2}
N 400 1200 400 1220 {lab=VSS}
N 430 1200 470 1200 {lab=SUMP}
N -200 1360 -200 1340 {lab=PH1}
N -200 1400 -200 1420 {lab=VSS}
N -230 1400 -290 1400 {lab=INN}
N -50 1400 -50 1450 {}
N -90 1480 -110 1480 {lab=PH2}
N -50 1480 -30 1480 {lab=VSS}
N -50 1510 -50 1530 {lab=VCMI}
N 250 1400 250 1450 {}
N 210 1480 190 1480 {lab=PH1E}
N 250 1480 270 1480 {lab=VSS}
N 250 1510 250 1530 {lab=VCMI}
N 400 1360 400 1340 {lab=PH2}
N 400 1400 400 1420 {lab=VSS}
N 70 1560 10 1560 {lab=X1N}
N -200 1640 -200 1620 {lab=rstn}
N -200 1680 -200 1700 {lab=VSS}
N -230 1680 -290 1680 {lab=INN}
N -50 1680 -50 1730 {}
N -90 1760 -110 1760 {lab=RST}
N -50 1760 -30 1760 {lab=VSS}
N -50 1790 -50 1810 {lab=VCMI}
N -160 1860 -180 1860 {lab=dampn0}
N -160 1900 -180 1900 {lab=DSIGN}
N -40 1880 70 1880 {}
N -160 1960 -180 1960 {lab=dampn1}
N -160 2000 -180 2000 {lab=DSIGN}
N -40 1980 70 1980 {}
N -160 2060 -180 2060 {lab=dampn2}
N -160 2100 -180 2100 {lab=DSIGN}
N -40 2080 70 2080 {}
N 430 1000 520 1000 {lab=SUMN}
N 430 1400 520 1400 {lab=SUMN}
N 130 1560 520 1560 {lab=SUMN}
N 130 1680 520 1680 {lab=SUMN}
N 130 1880 520 1880 {lab=SUMN}
N 130 1980 520 1980 {lab=SUMN}
N 130 2080 520 2080 {lab=SUMN}
N 720 1060 720 1110 {lab=SUMP}
N 680 1140 660 1140 {lab=RST}
N 720 1140 740 1140 {lab=VSS}
N 720 1170 720 1190 {lab=VCMI}
N 840 1060 840 1110 {lab=SUMP}
N 840 1170 840 1190 {lab=VSS}
N 920 940 990 940 {lab=SUMP}
N 920 820 990 820 {lab=SUMP}
N 1020 780 1020 760 {lab=RST}
N 1020 820 1020 840 {lab=VSS}
N 1050 820 1120 820 {lab=OUTN}
N 1050 940 1120 940 {lab=OUTN}
N 1220 1060 1220 1110 {lab=OUTN}
N 1220 1170 1220 1190 {lab=VSS}
N -170 -300 -50 -300 {}
N -50 -300 70 -300 {}
N 130 -300 250 -300 {}
N 250 -300 370 -300 {}
N -170 -100 -50 -100 {}
N -50 -100 70 -100 {}
N 130 -100 250 -100 {}
N 250 -100 370 -100 {}
N -170 100 -50 100 {}
N -50 100 70 100 {}
N 130 100 250 100 {}
N 250 100 370 100 {}
N -170 380 -50 380 {}
N -50 380 70 380 {}
N 520 -380 520 -300 {lab=SUMP}
N 640 -240 720 -240 {lab=SUMN}
N 920 -240 920 -360 {lab=SUMN}
N 920 -360 920 -480 {lab=SUMN}
N 1120 -480 1120 -360 {lab=OUTP}
N 1120 -360 1120 -240 {lab=OUTP}
N 1120 -240 1220 -240 {lab=OUTP}
N 1220 -240 1320 -240 {lab=OUTP}
N -170 1000 -50 1000 {}
N -50 1000 70 1000 {}
N 130 1000 250 1000 {}
N 250 1000 370 1000 {}
N -170 1200 -50 1200 {}
N -50 1200 70 1200 {}
N 130 1200 250 1200 {}
N 250 1200 370 1200 {}
N -170 1400 -50 1400 {}
N -50 1400 70 1400 {}
N 130 1400 250 1400 {}
N 250 1400 370 1400 {}
N -170 1680 -50 1680 {}
N -50 1680 70 1680 {}
N 520 920 520 1000 {lab=SUMN}
N 640 1060 720 1060 {lab=SUMP}
N 920 1060 920 940 {lab=SUMP}
N 920 940 920 820 {lab=SUMP}
N 1120 820 1120 940 {lab=OUTN}
N 1120 940 1120 1060 {lab=OUTN}
N 1120 1060 1220 1060 {lab=OUTN}
N 1220 1060 1320 1060 {lab=OUTN}
N 520 -300 520 100 {lab=SUMP}
N 720 -240 840 -240 {lab=SUMN}
N 840 -240 920 -240 {lab=SUMN}
N 520 1000 520 1400 {lab=SUMN}
N 720 1060 840 1060 {lab=SUMP}
N 840 1060 920 1060 {lab=SUMP}
N 520 100 520 260 {lab=SUMP}
N 520 1400 520 1560 {lab=SUMN}
N 520 260 520 380 {lab=SUMP}
N 520 1560 520 1680 {lab=SUMN}
N 520 380 520 580 {lab=SUMP}
N 520 1680 520 1880 {lab=SUMN}
N 520 580 520 680 {lab=SUMP}
N 520 680 520 780 {lab=SUMP}
N 520 1880 520 1980 {lab=SUMN}
N 520 1980 520 2080 {lab=SUMN}
C {lab_pin.sym} -120 -820 0 1 {name=l1 lab=rstn}
C {lab_pin.sym} 180 -820 0 1 {name=l2 lab=dsignn}
C {lab_pin.sym} 480 -820 0 1 {name=l3 lab=dampn0}
C {lab_pin.sym} 780 -820 0 1 {name=l4 lab=dampn1}
C {lab_pin.sym} 1080 -820 0 1 {name=l5 lab=dampn2}
C {lab_pin.sym} -200 -360 1 0 {name=l6 lab=PH1}
C {lab_pin.sym} -200 -280 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} -110 -220 0 0 {name=l8 lab=PH2}
C {lab_pin.sym} -30 -220 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -50 -170 3 0 {name=l10 lab=VCM}
C {lab_pin.sym} 190 -220 0 0 {name=l11 lab=PH1E}
C {lab_pin.sym} 270 -220 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 250 -170 3 0 {name=l13 lab=VCMI}
C {lab_pin.sym} 400 -360 1 0 {name=l14 lab=PH2}
C {lab_pin.sym} 400 -280 3 0 {name=l15 lab=VSS}
C {lab_pin.sym} -200 -160 1 0 {name=l16 lab=PH1}
C {lab_pin.sym} -200 -80 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} -110 -20 0 0 {name=l18 lab=PH2}
C {lab_pin.sym} -30 -20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -50 30 3 0 {name=l20 lab=VCM}
C {lab_pin.sym} 190 -20 0 0 {name=l21 lab=PH1E}
C {lab_pin.sym} 270 -20 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 250 30 3 0 {name=l23 lab=VCMI}
C {lab_pin.sym} 400 -160 1 0 {name=l24 lab=PH2}
C {lab_pin.sym} 400 -80 3 0 {name=l25 lab=VSS}
C {lab_pin.sym} 470 -100 0 1 {name=l26 lab=SUMN}
C {lab_pin.sym} -200 40 1 0 {name=l27 lab=PH1}
C {lab_pin.sym} -200 120 3 0 {name=l28 lab=VSS}
C {lab_pin.sym} -110 180 0 0 {name=l29 lab=PH2}
C {lab_pin.sym} -30 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -50 230 3 0 {name=l31 lab=VCMI}
C {lab_pin.sym} 190 180 0 0 {name=l32 lab=PH1E}
C {lab_pin.sym} 270 180 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 250 230 3 0 {name=l34 lab=VCMI}
C {lab_pin.sym} 400 40 1 0 {name=l35 lab=PH2}
C {lab_pin.sym} 400 120 3 0 {name=l36 lab=VSS}
C {lab_pin.sym} 10 260 0 0 {name=l37 lab=X1P}
C {lab_pin.sym} -200 320 1 0 {name=l38 lab=rstn}
C {lab_pin.sym} -200 400 3 0 {name=l39 lab=VSS}
C {lab_pin.sym} -290 380 0 0 {name=l40 lab=INP}
C {lab_pin.sym} -110 460 0 0 {name=l41 lab=RST}
C {lab_pin.sym} -30 460 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -50 510 3 0 {name=l43 lab=VCMI}
C {lab_pin.sym} -180 560 0 0 {name=l44 lab=dampn0}
C {lab_pin.sym} -180 600 0 0 {name=l45 lab=dsignn}
C {lab_pin.sym} -180 660 0 0 {name=l46 lab=dampn1}
C {lab_pin.sym} -180 700 0 0 {name=l47 lab=dsignn}
C {lab_pin.sym} -180 760 0 0 {name=l48 lab=dampn2}
C {lab_pin.sym} -180 800 0 0 {name=l49 lab=dsignn}
C {lab_pin.sym} 640 -240 0 0 {name=l50 lab=SUMN}
C {lab_pin.sym} 660 -160 0 0 {name=l51 lab=RST}
C {lab_pin.sym} 740 -160 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 720 -110 3 0 {name=l53 lab=VCMI}
C {lab_pin.sym} 840 -110 3 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1020 -540 1 0 {name=l55 lab=RST}
C {lab_pin.sym} 1020 -460 3 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1220 -110 3 0 {name=l57 lab=VSS}
C {lab_pin.sym} -200 940 1 0 {name=l58 lab=PH1}
C {lab_pin.sym} -200 1020 3 0 {name=l59 lab=VSS}
C {lab_pin.sym} -110 1080 0 0 {name=l60 lab=PH2}
C {lab_pin.sym} -30 1080 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -50 1130 3 0 {name=l62 lab=VCM}
C {lab_pin.sym} 190 1080 0 0 {name=l63 lab=PH1E}
C {lab_pin.sym} 270 1080 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 250 1130 3 0 {name=l65 lab=VCMI}
C {lab_pin.sym} 400 940 1 0 {name=l66 lab=PH2}
C {lab_pin.sym} 400 1020 3 0 {name=l67 lab=VSS}
C {lab_pin.sym} -200 1140 1 0 {name=l68 lab=PH1}
C {lab_pin.sym} -200 1220 3 0 {name=l69 lab=VSS}
C {lab_pin.sym} -110 1280 0 0 {name=l70 lab=PH2}
C {lab_pin.sym} -30 1280 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -50 1330 3 0 {name=l72 lab=VCM}
C {lab_pin.sym} 190 1280 0 0 {name=l73 lab=PH1E}
C {lab_pin.sym} 270 1280 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 250 1330 3 0 {name=l75 lab=VCMI}
C {lab_pin.sym} 400 1140 1 0 {name=l76 lab=PH2}
C {lab_pin.sym} 400 1220 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} 470 1200 0 1 {name=l78 lab=SUMP}
C {lab_pin.sym} -200 1340 1 0 {name=l79 lab=PH1}
C {lab_pin.sym} -200 1420 3 0 {name=l80 lab=VSS}
C {lab_pin.sym} -110 1480 0 0 {name=l81 lab=PH2}
C {lab_pin.sym} -30 1480 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -50 1530 3 0 {name=l83 lab=VCMI}
C {lab_pin.sym} 190 1480 0 0 {name=l84 lab=PH1E}
C {lab_pin.sym} 270 1480 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 250 1530 3 0 {name=l86 lab=VCMI}
C {lab_pin.sym} 400 1340 1 0 {name=l87 lab=PH2}
C {lab_pin.sym} 400 1420 3 0 {name=l88 lab=VSS}
C {lab_pin.sym} 10 1560 0 0 {name=l89 lab=X1N}
C {lab_pin.sym} -200 1620 1 0 {name=l90 lab=rstn}
C {lab_pin.sym} -200 1700 3 0 {name=l91 lab=VSS}
C {lab_pin.sym} -290 1680 0 0 {name=l92 lab=INN}
C {lab_pin.sym} -110 1760 0 0 {name=l93 lab=RST}
C {lab_pin.sym} -30 1760 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -50 1810 3 0 {name=l95 lab=VCMI}
C {lab_pin.sym} -180 1860 0 0 {name=l96 lab=dampn0}
C {lab_pin.sym} -180 1900 0 0 {name=l97 lab=DSIGN}
C {lab_pin.sym} -180 1960 0 0 {name=l98 lab=dampn1}
C {lab_pin.sym} -180 2000 0 0 {name=l99 lab=DSIGN}
C {lab_pin.sym} -180 2060 0 0 {name=l100 lab=dampn2}
C {lab_pin.sym} -180 2100 0 0 {name=l101 lab=DSIGN}
C {lab_pin.sym} 640 1060 0 0 {name=l102 lab=SUMP}
C {lab_pin.sym} 660 1140 0 0 {name=l103 lab=RST}
C {lab_pin.sym} 740 1140 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 720 1190 3 0 {name=l105 lab=VCMI}
C {lab_pin.sym} 840 1190 3 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 760 1 0 {name=l107 lab=RST}
C {lab_pin.sym} 1020 840 3 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1220 1190 3 0 {name=l109 lab=VSS}
