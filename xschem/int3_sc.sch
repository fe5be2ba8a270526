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
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=VSS}
C {iopin.sym} -600 -440 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=INP}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=INN}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=X1P}
C {ipin.sym} -600 -340 0 0 {name=p9 lab=X1N}
C {ipin.sym} -600 -320 0 0 {name=p10 lab=X2P}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=X2N}
C {iopin.sym} -600 -280 0 0 {name=p12 lab=SUMP}
C {iopin.sym} -600 -260 0 0 {name=p13 lab=SUMN}
C {iopin.sym} -600 -240 0 0 {name=p14 lab=OUTP}
C {iopin.sym} -600 -220 0 0 {name=p15 lab=OUTN}
C {ipin.sym} -600 -200 0 0 {name=p16 lab=PH1}
C {ipin.sym} -600 -180 0 0 {name=p17 lab=PH1E}
C {ipin.sym} -600 -160 0 0 {name=p18 lab=PH2}
C {ipin.sym} -600 -140 0 0 {name=p19 lab=RST}
C {ipin.sym} -600 -120 0 0 {name=p20 lab=DSIGN}
C {ipin.sym} -600 -100 0 0 {name=p21 lab=DAMP0}
C {ipin.sym} -600 -80 0 0 {name=p22 lab=DAMP1}
C {ipin.sym} -600 -60 0 0 {name=p23 lab=DAMP2}
T {int3_sc    integrator 3 branches, feedforward and dither} -600 -600 0 0 0.4 0.4 {}
T {The output is the quantizer input y = x3 + x1 + u, 12.5 mV a side per level} -600 -560 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -700 0 0 {name=xrn VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -240 -700 0 0 {name=l24 sig_type=std_logic lab=RST}
C {lab_pin.sym} -160 -700 0 1 {name=l25 sig_type=std_logic lab=rstn}
T {holds the feedforward switch on outside reset} -140 -740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -700 0 0 {name=xsn VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 -700 0 0 {name=l26 sig_type=std_logic lab=DSIGN}
C {lab_pin.sym} 140 -700 0 1 {name=l27 sig_type=std_logic lab=dsignn}
T {enable inverters, shared by both sides} 360 -740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -700 0 0 {name=xdn0 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 360 -700 0 0 {name=ldn0a sig_type=std_logic lab=DAMP0}
C {lab_pin.sym} 440 -700 0 1 {name=ldn0b sig_type=std_logic lab=dampn0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -700 0 0 {name=xdn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 -700 0 0 {name=ldn1a sig_type=std_logic lab=DAMP1}
C {lab_pin.sym} 740 -700 0 1 {name=ldn1b sig_type=std_logic lab=dampn1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -700 0 0 {name=xdn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 960 -700 0 0 {name=ldn2a sig_type=std_logic lab=DAMP2}
C {lab_pin.sym} 1040 -700 0 1 {name=ldn2b sig_type=std_logic lab=dampn2}
T {side P} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MA1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l28 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -220 -300 0 0 {name=l29 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 -270 0 1 {name=l30 sig_type=std_logic lab=aap}
C {lab_pin.sym} -180 -300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MA2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l32 sig_type=std_logic lab=aap}
C {lab_pin.sym} -20 -300 0 0 {name=l33 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 -270 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 -300 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CAp model=cap_cmim w=16.08u l=16.08u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l36 sig_type=std_logic lab=abp}
C {lab_pin.sym} 200 -270 0 1 {name=l37 sig_type=std_logic lab=aap}
T {c1 0.39 pF} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MA3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l38 sig_type=std_logic lab=abp}
C {lab_pin.sym} 380 -300 0 0 {name=l39 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 -270 0 1 {name=l40 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 -300 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MA4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l42 sig_type=std_logic lab=abp}
C {lab_pin.sym} 580 -300 0 0 {name=l43 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 -270 0 1 {name=l44 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 -300 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MB1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l46 sig_type=std_logic lab=X2P}
C {lab_pin.sym} -220 -100 0 0 {name=l47 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 -70 0 1 {name=l48 sig_type=std_logic lab=bap}
C {lab_pin.sym} -180 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MB2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l50 sig_type=std_logic lab=bap}
C {lab_pin.sym} -20 -100 0 0 {name=l51 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 -70 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 -100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CBp model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l54 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 200 -70 0 1 {name=l55 sig_type=std_logic lab=bap}
T {c2 0.16 pF} 260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MB3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l56 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 380 -100 0 0 {name=l57 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 -70 0 1 {name=l58 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 -100 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MB4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l60 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 580 -100 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 -70 0 1 {name=l62 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 -100 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MC1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l64 sig_type=std_logic lab=INP}
C {lab_pin.sym} -220 100 0 0 {name=l65 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 130 0 1 {name=l66 sig_type=std_logic lab=cap}
C {lab_pin.sym} -180 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MC2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l68 sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 100 0 0 {name=l69 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 130 0 1 {name=l70 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 100 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CCp model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l72 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 200 130 0 1 {name=l73 sig_type=std_logic lab=cap}
T {b3 0.23 pF} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MC3p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l74 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 380 100 0 0 {name=l75 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 130 0 1 {name=l76 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 100 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC4p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l78 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 580 100 0 0 {name=l79 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 130 0 1 {name=l80 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CDp model=cap_cmim w=22.77u l=22.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l82 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 -70 0 1 {name=l83 sig_type=std_logic lab=X1P}
T {d 0.78 pF, unswitched} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MF1p l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l84 sig_type=std_logic lab=INP}
C {lab_pin.sym} 680 300 0 0 {name=l85 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 720 330 0 1 {name=l86 sig_type=std_logic lab=fap}
C {lab_pin.sym} 720 300 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {always on outside reset} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MF2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l88 sig_type=std_logic lab=fap}
C {lab_pin.sym} 880 300 0 0 {name=l89 sig_type=std_logic lab=RST}
C {lab_pin.sym} 920 330 0 1 {name=l90 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 300 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {reset leaves no charge on the feedforward capacitor} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CEp model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l92 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1100 330 0 1 {name=l93 sig_type=std_logic lab=fap}
T {feedforward 0.94 pF} 1160 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -200 500 0 0 {name=xd0p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -260 480 0 0 {name=l94 sig_type=std_logic lab=dampn0}
C {lab_pin.sym} -260 520 0 0 {name=l95 sig_type=std_logic lab=dsignn}
C {lab_pin.sym} -140 500 0 1 {name=l96 sig_type=std_logic lab=dd0p}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CT0p model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l97 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 530 0 1 {name=l98 sig_type=std_logic lab=dd0p}
T {dither 1, 2 and 4 levels at 1.2 V, one level 12.5 mV a side (C VDDD = 25 mV x Cf3).} 60 440 0 0 0.2 0.2 {}
T {Steps of 2, 4 and 8 levels drove y past 16 levels on the tone cases of the model.} 60 460 0 0 0.2 0.2 {}
T {nor2 of the inverted enable and the inverted sign (the sign itself on the N side).} -260 380 0 0 0.2 0.2 {}
T {An idle plate is held at VSSD to keep the digital supply off the summing nodes.} -260 400 0 0 0.2 0.2 {}
T {Unit drive: the largest plate (83 fF) settles well within a phase.} -260 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 500 0 0 {name=xd1p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 480 0 0 {name=l99 sig_type=std_logic lab=dampn1}
C {lab_pin.sym} 40 520 0 0 {name=l100 sig_type=std_logic lab=dsignn}
C {lab_pin.sym} 160 500 0 1 {name=l101 sig_type=std_logic lab=dd1p}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CT1p model=cap_cmim w=5.22u l=5.22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l102 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 530 0 1 {name=l103 sig_type=std_logic lab=dd1p}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 500 0 0 {name=xd2p VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 340 480 0 0 {name=l104 sig_type=std_logic lab=dampn2}
C {lab_pin.sym} 340 520 0 0 {name=l105 sig_type=std_logic lab=dsignn}
C {lab_pin.sym} 460 500 0 1 {name=l106 sig_type=std_logic lab=dd2p}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CT2p model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l107 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 530 0 1 {name=l108 sig_type=std_logic lab=dd2p}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CFp model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l109 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1300 -270 0 1 {name=l110 sig_type=std_logic lab=OUTP}
T {Cf3 1.0 pF} 1360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MR1p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l111 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 -300 0 0 {name=l112 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 -270 0 1 {name=l113 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1520 -300 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MR2p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l115 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1480 -100 0 0 {name=l116 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 -70 0 1 {name=l117 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 -100 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=CWp model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l119 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1700 -270 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=COp model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l121 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1700 -70 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {wiring to 15 comparators} 1760 -140 0 0 0.2 0.2 {}
T {side N} -300 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=MA1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l123 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -220 800 0 0 {name=l124 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 830 0 1 {name=l125 sig_type=std_logic lab=aan}
C {lab_pin.sym} -180 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l127 sig_type=std_logic lab=aan}
C {lab_pin.sym} -20 800 0 0 {name=l128 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 830 0 1 {name=l129 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 800 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CAn model=cap_cmim w=16.08u l=16.08u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l131 sig_type=std_logic lab=abn}
C {lab_pin.sym} 200 830 0 1 {name=l132 sig_type=std_logic lab=aan}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MA3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l133 sig_type=std_logic lab=abn}
C {lab_pin.sym} 380 800 0 0 {name=l134 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 830 0 1 {name=l135 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MA4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l137 sig_type=std_logic lab=abn}
C {lab_pin.sym} 580 800 0 0 {name=l138 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 830 0 1 {name=l139 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1000 0 0 {name=MB1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 970 0 1 {name=l141 sig_type=std_logic lab=X2N}
C {lab_pin.sym} -220 1000 0 0 {name=l142 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 1030 0 1 {name=l143 sig_type=std_logic lab=ban}
C {lab_pin.sym} -180 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l145 sig_type=std_logic lab=ban}
C {lab_pin.sym} -20 1000 0 0 {name=l146 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1030 0 1 {name=l147 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CBn model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l149 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 200 1030 0 1 {name=l150 sig_type=std_logic lab=ban}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MB3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l151 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 380 1000 0 0 {name=l152 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 1030 0 1 {name=l153 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 1000 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MB4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l155 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 580 1000 0 0 {name=l156 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 1030 0 1 {name=l157 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 1000 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1200 0 0 {name=MC1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1170 0 1 {name=l159 sig_type=std_logic lab=INN}
C {lab_pin.sym} -220 1200 0 0 {name=l160 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -180 1230 0 1 {name=l161 sig_type=std_logic lab=can}
C {lab_pin.sym} -180 1200 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l163 sig_type=std_logic lab=can}
C {lab_pin.sym} -20 1200 0 0 {name=l164 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1230 0 1 {name=l165 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1200 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CCn model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l167 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 200 1230 0 1 {name=l168 sig_type=std_logic lab=can}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MC3n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l169 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 380 1200 0 0 {name=l170 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 1230 0 1 {name=l171 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 420 1200 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MC4n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l173 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 580 1200 0 0 {name=l174 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 1230 0 1 {name=l175 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 620 1200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CDn model=cap_cmim w=22.77u l=22.77u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l177 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 1030 0 1 {name=l178 sig_type=std_logic lab=X1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MF1n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l179 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 1400 0 0 {name=l180 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 720 1430 0 1 {name=l181 sig_type=std_logic lab=fan}
C {lab_pin.sym} 720 1400 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MF2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l183 sig_type=std_logic lab=fan}
C {lab_pin.sym} 880 1400 0 0 {name=l184 sig_type=std_logic lab=RST}
C {lab_pin.sym} 920 1430 0 1 {name=l185 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 920 1400 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 1400 0 0 {name=CEn model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l187 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1100 1430 0 1 {name=l188 sig_type=std_logic lab=fan}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -200 1600 0 0 {name=xd0n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -260 1580 0 0 {name=l189 sig_type=std_logic lab=dampn0}
C {lab_pin.sym} -260 1620 0 0 {name=l190 sig_type=std_logic lab=DSIGN}
C {lab_pin.sym} -140 1600 0 1 {name=l191 sig_type=std_logic lab=dd0n}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CT0n model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l192 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 1630 0 1 {name=l193 sig_type=std_logic lab=dd0n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 1600 0 0 {name=xd1n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 1580 0 0 {name=l194 sig_type=std_logic lab=dampn1}
C {lab_pin.sym} 40 1620 0 0 {name=l195 sig_type=std_logic lab=DSIGN}
C {lab_pin.sym} 160 1600 0 1 {name=l196 sig_type=std_logic lab=dd1n}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=CT1n model=cap_cmim w=5.22u l=5.22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l197 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 300 1630 0 1 {name=l198 sig_type=std_logic lab=dd1n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 1600 0 0 {name=xd2n VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 340 1580 0 0 {name=l199 sig_type=std_logic lab=dampn2}
C {lab_pin.sym} 340 1620 0 0 {name=l200 sig_type=std_logic lab=DSIGN}
C {lab_pin.sym} 460 1600 0 1 {name=l201 sig_type=std_logic lab=dd2n}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CT2n model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l202 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 1630 0 1 {name=l203 sig_type=std_logic lab=dd2n}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CFn model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l204 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1300 830 0 1 {name=l205 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MR1n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l206 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 800 0 0 {name=l207 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 830 0 1 {name=l208 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 800 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MR2n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l210 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1480 1000 0 0 {name=l211 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 1030 0 1 {name=l212 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 1000 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 800 0 0 {name=CWn model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l214 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1700 830 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 1000 0 0 {name=COn model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l216 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1700 1030 0 1 {name=l217 sig_type=std_logic lab=VSS}
