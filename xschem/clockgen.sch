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
T {clockgen    non-overlapping phases, PH1D, reset and CMFB phases} -400 -520 0 0 0.4 0.4 {}
T {Phase 1 while CLK is low, phase 2 while it is high} -400 -470 0 0 0.25 0.25 {}
T {Every delay is a loaded inverter, and each stage is about half as slow as the} -400 860 0 0 0.2 0.2 {}
T {one before, so ngspice cuts its time step along the chain before a phase edge.} -400 880 0 0 0.2 0.2 {}
T {A slow ramp straight into a fast gate let the step grow and then swallow the edge.} -400 900 0 0 0.2 0.2 {}
T {delay chain from CLK, both edges} 100 -470 0 0 0.3 0.3 {}
T {c2 and c6 follow CLK, c1, c3, c7 and c11 are inverted} 40 180 0 0 0.2 0.2 {}
T {phase 2} 1900 -520 0 0 0.3 0.3 {}
T {30 fF on each inv_8 input gives phase edges of about 0.15 ns} 1900 560 0 0 0.2 0.2 {}
T {at tt, which the step control follows} 1900 580 0 0 0.2 0.2 {}
T {phase 1} 1900 -20 0 0 0.3 0.3 {}
T {reset release} 40 420 0 0 0.3 0.3 {}
T {RSTN is released on the rising clock edge, so the first PH1D follows a real decision} 40 640 0 0 0.2 0.2 {}
T {CMFB phases of the three OTAs} 1000 400 0 0 0.3 0.3 {}
T {Size 2 for the 24 switch gates of each signal} 1000 780 0 0 0.2 0.2 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=VSSD}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=CLK}
C {ipin.sym} -20 560 0 0 {name=p4 lab=RSTN}
C {opin.sym} 2400 260 0 0 {name=p5 lab=PH1}
C {opin.sym} 2400 80 0 0 {name=p6 lab=PH1E}
C {opin.sym} 2400 440 0 0 {name=p7 lab=PH1D}
C {opin.sym} 2400 -220 0 0 {name=p8 lab=PH2}
C {opin.sym} 2450 -440 3 0 {name=p9 lab=PH2E}
C {opin.sym} 2750 -400 0 0 {name=p10 lab=LATCH}
C {opin.sym} 550 530 0 0 {name=p11 lab=RST}
C {opin.sym} 1220 520 0 0 {name=p12 lab=CON1}
C {opin.sym} 1220 680 0 0 {name=p13 lab=CON2}
C {opin.sym} 1620 520 0 0 {name=p14 lab=REF1}
C {opin.sym} 1620 680 0 0 {name=p15 lab=REF2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -380 0 0 {name=xc1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {30 fF: PH2E leads PH2 by 0.3 ns at tt} 50 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -340 0 0 {name=CC1 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -380 0 0 {name=xc2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {30 fF: PH1E leads PH1 by 0.3 ns at tt} 450 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -340 0 0 {name=CC2 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -380 0 0 {name=xc3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {30 fF} 850 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -340 0 0 {name=CC3 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -380 0 0 {name=xc4 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {165 fF: most of the gap} 1250 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 -340 0 0 {name=CC4 model=cap_cmim w=10.43u l=10.43u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -160 0 0 {name=xc5 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {80 fF: half as slow} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -120 0 0 {name=CC5 model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -160 0 0 {name=xc6 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {40 fF: half again, gap 1.5 ns at tt} 450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -120 0 0 {name=CC6 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -160 0 0 {name=xc7 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {unloaded, it drives three gates} 850 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -160 0 0 {name=xc8 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {300 fF: most of the PH1D delay} 1250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 -120 0 0 {name=CC8 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 60 0 0 {name=xc9 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {150 fF} 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 100 0 0 {name=CC9 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 60 0 0 {name=xc10 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {75 fF} 450 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CC10 model=cap_cmim w=7.02u l=7.02u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 60 0 0 {name=xc11 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {40 fF: PH1D 2.7 ns after PH1 at tt} 850 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 100 0 0 {name=CC11 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 -400 0 0 {name=xn2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {early phase 2, falls two stages after CLK} 1960 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -360 0 0 {name=CN2E model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 -400 0 0 {name=xb2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 -220 0 0 {name=xn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {nand2_2 also drives CON2 and REF2} 1960 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -180 0 0 {name=CN2 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 -220 0 0 {name=xb2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2650 -400 0 0 {name=xlat VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {rises as phase 2 ends} 2610 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 80 0 0 {name=xn1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {early phase 1} 1960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 120 0 0 {name=CN1E model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 80 0 0 {name=xb1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 260 0 0 {name=xn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 2120 300 0 0 {name=CN1 model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 260 0 0 {name=xb1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 440 0 0 {name=xn1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {falls with PH1 through the same c3 input} 1960 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 480 0 0 {name=CN1D model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2300 440 0 0 {name=xb1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 150 550 0 0 {name=xrff VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 450 530 0 0 {name=xrb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 520 0 0 {name=xcon1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {phase 1 unless reset} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 520 0 0 {name=xref1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {phase 1 or reset} 1460 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 680 0 0 {name=xcon2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {phase 2 unless reset} 1060 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 680 0 0 {name=xref2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {phase 2 or reset} 1460 620 0 0 0.2 0.2 {}
N 220 -380 220 -370 {lab=c1}
N 220 -310 220 -290 {lab=VSSD}
N 140 -380 220 -380 {lab=c1}
N 220 -380 460 -380 {lab=c1}
N 620 -380 620 -370 {lab=c2}
N 620 -310 620 -290 {lab=VSSD}
N 540 -380 620 -380 {lab=c2}
N 620 -380 860 -380 {lab=c2}
N 1020 -380 1020 -370 {lab=c3}
N 1020 -310 1020 -290 {lab=VSSD}
N 940 -380 1020 -380 {lab=c3}
N 1020 -380 1260 -380 {lab=c3}
N 1420 -380 1420 -370 {}
N 1420 -310 1420 -290 {lab=VSSD}
N 220 -160 220 -150 {}
N 220 -90 220 -70 {lab=VSSD}
N 140 -160 220 -160 {}
N 220 -160 460 -160 {}
N 620 -160 620 -150 {lab=c6}
N 620 -90 620 -70 {lab=VSSD}
N 540 -160 620 -160 {lab=c6}
N 620 -160 860 -160 {lab=c6}
N 940 -160 1260 -160 {lab=c7}
N 1420 -160 1420 -150 {}
N 1420 -90 1420 -70 {lab=VSSD}
N 220 60 220 70 {}
N 220 130 220 150 {lab=VSSD}
N 140 60 220 60 {}
N 220 60 460 60 {}
N 620 60 620 70 {}
N 620 130 620 150 {lab=VSSD}
N 540 60 620 60 {}
N 620 60 860 60 {}
N 1020 60 1020 70 {lab=c11}
N 1020 130 1020 150 {lab=VSSD}
N 1340 -380 1420 -380 {}
N 1420 -380 1500 -380 {}
N 1500 -380 1500 -270 {}
N 20 -270 1500 -270 {}
N 20 -270 20 -160 {}
N 20 -160 60 -160 {}
N 1340 -160 1420 -160 {}
N 1420 -160 1500 -160 {}
N 1500 -160 1500 -50 {}
N 20 -50 1500 -50 {}
N 20 -50 20 60 {}
N 20 60 60 60 {}
N 0 -380 60 -380 {lab=CLK}
N 940 60 1020 60 {lab=c11}
N 1020 60 1100 60 {lab=c11}
N 1920 -420 1940 -420 {lab=CLK}
N 1920 -380 1940 -380 {lab=c6}
N 2060 -400 2120 -400 {}
N 2120 -400 2260 -400 {}
N 2120 -400 2120 -390 {}
N 2120 -330 2120 -310 {lab=VSSD}
N 2340 -400 2450 -400 {lab=PH2E}
N 2450 -400 2610 -400 {lab=PH2E}
N 2450 -440 2450 -400 {lab=PH2E}
N 2690 -400 2750 -400 {lab=LATCH}
N 1920 -240 1940 -240 {lab=c2}
N 1920 -200 1940 -200 {lab=c6}
N 2060 -220 2120 -220 {lab=n2}
N 2120 -220 2260 -220 {lab=n2}
N 2120 -220 2120 -210 {lab=n2}
N 2120 -150 2120 -130 {lab=VSSD}
N 2340 -220 2400 -220 {lab=PH2}
N 1920 60 1940 60 {lab=c1}
N 1920 100 1940 100 {lab=c7}
N 2060 80 2120 80 {}
N 2120 80 2260 80 {}
N 2120 80 2120 90 {}
N 2120 150 2120 170 {lab=VSSD}
N 2340 80 2400 80 {lab=PH1E}
N 1920 240 1940 240 {lab=c3}
N 1920 280 1940 280 {lab=c7}
N 2060 260 2120 260 {lab=n1}
N 2120 260 2260 260 {lab=n1}
N 2120 260 2120 270 {lab=n1}
N 2120 330 2120 350 {lab=VSSD}
N 2340 260 2400 260 {lab=PH1}
N 1920 420 1940 420 {lab=c3}
N 1920 460 1940 460 {lab=c11}
N 2060 440 2120 440 {}
N 2120 440 2260 440 {}
N 2120 440 2120 450 {}
N 2120 510 2120 530 {lab=VSSD}
N 2340 440 2400 440 {lab=PH1D}
N 40 530 60 530 {lab=CLK}
N 40 550 60 550 {lab=RSTN}
N 40 550 40 560 {lab=RSTN}
N 40 560 40 570 {lab=RSTN}
N 40 570 60 570 {lab=RSTN}
N -20 560 40 560 {lab=RSTN}
N 240 530 410 530 {lab=rq}
N 240 550 280 550 {lab=rqn}
N 490 530 550 530 {lab=RST}
N 1020 500 1040 500 {lab=n1}
N 1020 540 1040 540 {lab=RST}
N 1160 520 1220 520 {lab=CON1}
N 1420 500 1440 500 {lab=n1}
N 1420 540 1440 540 {lab=rq}
N 1560 520 1620 520 {lab=REF1}
N 1020 660 1040 660 {lab=n2}
N 1020 700 1040 700 {lab=RST}
N 1160 680 1220 680 {lab=CON2}
N 1420 660 1440 660 {lab=n2}
N 1420 700 1440 700 {lab=rq}
N 1560 680 1620 680 {lab=REF2}
C {lab_pin.sym} 220 -290 3 0 {name=l1 lab=VSSD}
C {lab_pin.sym} 620 -290 3 0 {name=l2 lab=VSSD}
C {lab_pin.sym} 1020 -290 3 0 {name=l3 lab=VSSD}
C {lab_pin.sym} 1420 -290 3 0 {name=l4 lab=VSSD}
C {lab_pin.sym} 220 -70 3 0 {name=l5 lab=VSSD}
C {lab_pin.sym} 620 -70 3 0 {name=l6 lab=VSSD}
C {lab_pin.sym} 1420 -70 3 0 {name=l7 lab=VSSD}
C {lab_pin.sym} 220 150 3 0 {name=l8 lab=VSSD}
C {lab_pin.sym} 620 150 3 0 {name=l9 lab=VSSD}
C {lab_pin.sym} 1020 150 3 0 {name=l10 lab=VSSD}
C {lab_pin.sym} 300 -380 1 0 {name=l11 lab=c1}
C {lab_pin.sym} 700 -380 1 0 {name=l12 lab=c2}
C {lab_pin.sym} 1100 -380 1 0 {name=l13 lab=c3}
C {lab_pin.sym} 700 -160 1 0 {name=l14 lab=c6}
C {lab_pin.sym} 1100 -160 1 0 {name=l15 lab=c7}
C {lab_pin.sym} 1100 60 1 0 {name=l16 lab=c11}
C {lab_pin.sym} 1920 -420 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 1920 -380 0 0 {name=l18 lab=c6}
C {lab_pin.sym} 2120 -310 3 0 {name=l19 lab=VSSD}
C {lab_pin.sym} 1920 -240 0 0 {name=l20 lab=c2}
C {lab_pin.sym} 1920 -200 0 0 {name=l21 lab=c6}
C {lab_pin.sym} 2120 -130 3 0 {name=l22 lab=VSSD}
C {lab_pin.sym} 1920 60 0 0 {name=l23 lab=c1}
C {lab_pin.sym} 1920 100 0 0 {name=l24 lab=c7}
C {lab_pin.sym} 2120 170 3 0 {name=l25 lab=VSSD}
C {lab_pin.sym} 1920 240 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 1920 280 0 0 {name=l27 lab=c7}
C {lab_pin.sym} 2120 350 3 0 {name=l28 lab=VSSD}
C {lab_pin.sym} 1920 420 0 0 {name=l29 lab=c3}
C {lab_pin.sym} 1920 460 0 0 {name=l30 lab=c11}
C {lab_pin.sym} 2120 530 3 0 {name=l31 lab=VSSD}
C {lab_pin.sym} 2200 -220 1 0 {name=l32 lab=n2}
C {lab_pin.sym} 2200 260 1 0 {name=l33 lab=n1}
C {lab_pin.sym} 40 530 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 330 530 1 0 {name=l35 lab=rq}
C {lab_pin.sym} 280 550 0 1 {name=l36 lab=rqn}
C {lab_pin.sym} 1020 500 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 1020 540 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 1420 500 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 1420 540 0 0 {name=l40 lab=rq}
C {lab_pin.sym} 1020 660 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 1020 700 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 1420 660 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 1420 700 0 0 {name=l44 lab=rq}
