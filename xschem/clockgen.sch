v {xschem version=3.4.8RC file_version=1.3
* ------------------------------------------------------------------------------
* clockgen.sch    non-overlapping phases, PH1D, reset and CMFB phases
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RSTN}
C {opin.sym} -400 -320 0 1 {name=p5 lab=PH1}
C {opin.sym} -400 -300 0 1 {name=p6 lab=PH1E}
C {opin.sym} -400 -280 0 1 {name=p7 lab=PH1D}
C {opin.sym} -400 -260 0 1 {name=p8 lab=PH2}
C {opin.sym} -400 -240 0 1 {name=p9 lab=PH2E}
C {opin.sym} -400 -220 0 1 {name=p10 lab=LATCH}
C {opin.sym} -400 -200 0 1 {name=p11 lab=RST}
C {opin.sym} -400 -180 0 1 {name=p12 lab=CON1}
C {opin.sym} -400 -160 0 1 {name=p13 lab=CON2}
C {opin.sym} -400 -140 0 1 {name=p14 lab=REF1}
C {opin.sym} -400 -120 0 1 {name=p15 lab=REF2}
T {clockgen    non-overlapping phases, PH1D, reset and CMFB phases} -400 -520 0 0 0.4 0.4 {}
T {Phase 1 while CLK is low, phase 2 while it is high} -400 -470 0 0 0.25 0.25 {}
T {Every delay is a loaded inverter, and each stage is about half as slow as the} -400 -60 0 0 0.2 0.2 {}
T {one before, so ngspice cuts its time step along the chain before a phase edge.} -400 -40 0 0 0.2 0.2 {}
T {A slow ramp straight into a fast gate let the step grow and then swallow the edge.} -400 -20 0 0 0.2 0.2 {}
T {delay chain from CLK, both edges} 40 -480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -380 0 0 {name=xc1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 -380 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -380 0 1 {name=l2 sig_type=std_logic lab=c1}
C {sg13g2_pr/cap_cmim.sym} 220 -380 0 0 {name=CC1 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l3 sig_type=std_logic lab=c1}
C {lab_pin.sym} 220 -350 0 1 {name=l4 sig_type=std_logic lab=VSSD}
T {30 fF: PH2E leads PH2 by 0.3 ns at tt} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -380 0 0 {name=xc2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 -380 0 0 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 -380 0 1 {name=l6 sig_type=std_logic lab=c2}
C {sg13g2_pr/cap_cmim.sym} 620 -380 0 0 {name=CC2 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l7 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 -350 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {30 fF: PH1E leads PH1 by 0.3 ns at tt} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -380 0 0 {name=xc3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 860 -380 0 0 {name=l9 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 -380 0 1 {name=l10 sig_type=std_logic lab=c3}
C {sg13g2_pr/cap_cmim.sym} 1020 -380 0 0 {name=CC3 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l11 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1020 -350 0 1 {name=l12 sig_type=std_logic lab=VSSD}
T {30 fF} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -380 0 0 {name=xc4 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1260 -380 0 0 {name=l13 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1340 -380 0 1 {name=l14 sig_type=std_logic lab=c4}
C {sg13g2_pr/cap_cmim.sym} 1420 -380 0 0 {name=CC4 model=cap_cmim w=10.43u l=10.43u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 1 {name=l15 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1420 -350 0 1 {name=l16 sig_type=std_logic lab=VSSD}
T {165 fF: most of the gap} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -160 0 0 {name=xc5 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 -160 0 0 {name=l17 sig_type=std_logic lab=c4}
C {lab_pin.sym} 140 -160 0 1 {name=l18 sig_type=std_logic lab=c5}
C {sg13g2_pr/cap_cmim.sym} 220 -160 0 0 {name=CC5 model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l19 sig_type=std_logic lab=c5}
C {lab_pin.sym} 220 -130 0 1 {name=l20 sig_type=std_logic lab=VSSD}
T {80 fF: half as slow} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -160 0 0 {name=xc6 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 -160 0 0 {name=l21 sig_type=std_logic lab=c5}
C {lab_pin.sym} 540 -160 0 1 {name=l22 sig_type=std_logic lab=c6}
C {sg13g2_pr/cap_cmim.sym} 620 -160 0 0 {name=CC6 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l23 sig_type=std_logic lab=c6}
C {lab_pin.sym} 620 -130 0 1 {name=l24 sig_type=std_logic lab=VSSD}
T {40 fF: half again, gap 1.5 ns at tt} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -160 0 0 {name=xc7 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 860 -160 0 0 {name=l25 sig_type=std_logic lab=c6}
C {lab_pin.sym} 940 -160 0 1 {name=l26 sig_type=std_logic lab=c7}
T {unloaded, it drives three gates} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -160 0 0 {name=xc8 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1260 -160 0 0 {name=l27 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1340 -160 0 1 {name=l28 sig_type=std_logic lab=c8}
C {sg13g2_pr/cap_cmim.sym} 1420 -160 0 0 {name=CC8 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l29 sig_type=std_logic lab=c8}
C {lab_pin.sym} 1420 -130 0 1 {name=l30 sig_type=std_logic lab=VSSD}
T {300 fF: most of the PH1D delay} 1260 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 60 0 0 {name=xc9 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 60 0 0 {name=l31 sig_type=std_logic lab=c8}
C {lab_pin.sym} 140 60 0 1 {name=l32 sig_type=std_logic lab=c9}
C {sg13g2_pr/cap_cmim.sym} 220 60 0 0 {name=CC9 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l33 sig_type=std_logic lab=c9}
C {lab_pin.sym} 220 90 0 1 {name=l34 sig_type=std_logic lab=VSSD}
T {150 fF} 60 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 60 0 0 {name=xc10 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 60 0 0 {name=l35 sig_type=std_logic lab=c9}
C {lab_pin.sym} 540 60 0 1 {name=l36 sig_type=std_logic lab=c10}
C {sg13g2_pr/cap_cmim.sym} 620 60 0 0 {name=CC10 model=cap_cmim w=7.02u l=7.02u m=1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=c10}
C {lab_pin.sym} 620 90 0 1 {name=l38 sig_type=std_logic lab=VSSD}
T {75 fF} 460 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 60 0 0 {name=xc11 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 860 60 0 0 {name=l39 sig_type=std_logic lab=c10}
C {lab_pin.sym} 940 60 0 1 {name=l40 sig_type=std_logic lab=c11}
C {sg13g2_pr/cap_cmim.sym} 1020 60 0 0 {name=CC11 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l41 sig_type=std_logic lab=c11}
C {lab_pin.sym} 1020 90 0 1 {name=l42 sig_type=std_logic lab=VSSD}
T {40 fF: PH1D 2.7 ns after PH1 at tt} 860 120 0 0 0.2 0.2 {}
T {c2 and c6 follow CLK, c1, c3, c7 and c11 are inverted} 40 300 0 0 0.2 0.2 {}
T {phase 2} 1900 -480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 -400 0 0 {name=xn2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1940 -420 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1940 -380 0 0 {name=l44 sig_type=std_logic lab=c6}
C {lab_pin.sym} 2060 -400 0 1 {name=l45 sig_type=std_logic lab=n2e}
C {sg13g2_pr/cap_cmim.sym} 2120 -400 0 0 {name=CN2E model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l46 sig_type=std_logic lab=n2e}
C {lab_pin.sym} 2120 -370 0 1 {name=l47 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 -400 0 0 {name=xb2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2260 -400 0 0 {name=l48 sig_type=std_logic lab=n2e}
C {lab_pin.sym} 2340 -400 0 1 {name=l49 sig_type=std_logic lab=PH2E}
T {early phase 2, falls two stages after CLK} 1940 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 -220 0 0 {name=xn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1940 -240 0 0 {name=l50 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1940 -200 0 0 {name=l51 sig_type=std_logic lab=c6}
C {lab_pin.sym} 2060 -220 0 1 {name=l52 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 2120 -220 0 0 {name=CN2 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 1 {name=l53 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2120 -190 0 1 {name=l54 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 -220 0 0 {name=xb2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2260 -220 0 0 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2340 -220 0 1 {name=l56 sig_type=std_logic lab=PH2}
T {nand2_2 also drives CON2 and REF2} 1940 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2600 -400 0 0 {name=xlat VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2560 -400 0 0 {name=l57 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 2640 -400 0 1 {name=l58 sig_type=std_logic lab=LATCH}
T {rises as phase 2 ends} 2560 -340 0 0 0.2 0.2 {}
T {30 fF on each inv_8 input gives phase edges of about 0.15 ns} 1900 -80 0 0 0.2 0.2 {}
T {at tt, which the step control follows} 1900 -60 0 0 0.2 0.2 {}
T {phase 1} 1900 0 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 80 0 0 {name=xn1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1940 60 0 0 {name=l59 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1940 100 0 0 {name=l60 sig_type=std_logic lab=c7}
C {lab_pin.sym} 2060 80 0 1 {name=l61 sig_type=std_logic lab=n1e}
C {sg13g2_pr/cap_cmim.sym} 2120 80 0 0 {name=CN1E model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l62 sig_type=std_logic lab=n1e}
C {lab_pin.sym} 2120 110 0 1 {name=l63 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 80 0 0 {name=xb1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2260 80 0 0 {name=l64 sig_type=std_logic lab=n1e}
C {lab_pin.sym} 2340 80 0 1 {name=l65 sig_type=std_logic lab=PH1E}
T {early phase 1} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 260 0 0 {name=xn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1940 240 0 0 {name=l66 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1940 280 0 0 {name=l67 sig_type=std_logic lab=c7}
C {lab_pin.sym} 2060 260 0 1 {name=l68 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 2120 260 0 0 {name=CN1 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 290 0 1 {name=l70 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 260 0 0 {name=xb1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2260 260 0 0 {name=l71 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2340 260 0 1 {name=l72 sig_type=std_logic lab=PH1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 440 0 0 {name=xn1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1940 420 0 0 {name=l73 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1940 460 0 0 {name=l74 sig_type=std_logic lab=c11}
C {lab_pin.sym} 2060 440 0 1 {name=l75 sig_type=std_logic lab=n1d}
C {sg13g2_pr/cap_cmim.sym} 2120 440 0 0 {name=CN1D model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l76 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 2120 470 0 1 {name=l77 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 440 0 0 {name=xb1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2260 440 0 0 {name=l78 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 2340 440 0 1 {name=l79 sig_type=std_logic lab=PH1D}
T {falls with PH1 through the same c3 input} 1940 500 0 0 0.2 0.2 {}
T {reset release} 40 420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 150 550 0 0 {name=xrff VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 530 0 0 {name=l80 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 550 0 0 {name=l81 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 60 570 0 0 {name=l82 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 240 530 0 1 {name=l83 sig_type=std_logic lab=rq}
C {lab_pin.sym} 240 550 0 1 {name=l84 sig_type=std_logic lab=rqn}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 450 530 0 0 {name=xrb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 410 530 0 0 {name=l85 sig_type=std_logic lab=rq}
C {lab_pin.sym} 490 530 0 1 {name=l86 sig_type=std_logic lab=RST}
T {RSTN is released on the rising clock edge, so the first PH1D follows a real decision} 40 610 0 0 0.2 0.2 {}
T {CMFB phases of the three OTAs} 1000 420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 520 0 0 {name=xcon1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1040 500 0 0 {name=l87 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1040 540 0 0 {name=l88 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1160 520 0 1 {name=l89 sig_type=std_logic lab=CON1}
T {phase 1 unless reset} 1040 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1400 520 0 0 {name=xref1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1340 500 0 0 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1340 540 0 0 {name=l91 sig_type=std_logic lab=rq}
C {lab_pin.sym} 1460 520 0 1 {name=l92 sig_type=std_logic lab=REF1}
T {phase 1 or reset} 1340 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 680 0 0 {name=xcon2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1040 660 0 0 {name=l93 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1040 700 0 0 {name=l94 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1160 680 0 1 {name=l95 sig_type=std_logic lab=CON2}
T {phase 2 unless reset} 1040 730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1400 680 0 0 {name=xref2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1340 660 0 0 {name=l96 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1340 700 0 0 {name=l97 sig_type=std_logic lab=rq}
C {lab_pin.sym} 1460 680 0 1 {name=l98 sig_type=std_logic lab=REF2}
T {phase 2 or reset} 1340 730 0 0 0.2 0.2 {}
T {Size 2 for the 24 switch gates of each signal} 1000 780 0 0 0.2 0.2 {}
