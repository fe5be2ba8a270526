v {xschem version=3.4.8RC file_version=1.3
* ------------------------------------------------------------------------------
* clockgen.sch    non-overlapping phases, PH1D and reset release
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
T {clockgen    non-overlapping phases, PH1D and reset release} -400 -520 0 0 0.4 0.4 {}
T {Phase 1 while CLK is low, phase 2 while it is high} -400 -470 0 0 0.25 0.25 {}
T {Each delay is an RC ramp, squared by an inverter and passed through loaded} -400 -160 0 0 0.2 0.2 {}
T {inverters that get faster toward the gate. A bare ramp into a gate let ngspice} -400 -140 0 0 0.2 0.2 {}
T {grow its time step and then take the gate's edge, and the switches behind it,} -400 -120 0 0 0.2 0.2 {}
T {in one step. The loaded stages bring the step down again before each phase edge.} -400 -100 0 0 0.2 0.2 {}
T {clock input} -200 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 0 0 0 {name=xin VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -240 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -160 0 0 1 {name=l2 sig_type=std_logic lab=ck}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 100 0 0 {name=xinb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -240 100 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} -160 100 0 1 {name=l4 sig_type=std_logic lab=ckb}
T {phase 2} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -400 0 0 {name=xn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 -420 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 40 -380 0 0 {name=l6 sig_type=std_logic lab=p1fbn}
C {lab_pin.sym} 160 -400 0 1 {name=l7 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 -400 0 0 {name=xb2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 -400 0 0 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 340 -400 0 1 {name=l9 sig_type=std_logic lab=PH2E}
T {inv_8 is the output stage of buf_8} 260 -370 0 0 0.2 0.2 {}
T {early phase 2, bottom plates} 260 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 -400 0 0 {name=xd2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 -400 0 0 {name=l10 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 540 -400 0 1 {name=l11 sig_type=std_logic lab=d2}
T {PH2 opens about 0.4 ns after PH2E} 460 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 700 -400 0 0 {name=xb2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 -400 0 0 {name=l12 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 -400 0 1 {name=l13 sig_type=std_logic lab=PH2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 -300 0 0 {name=xlat VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 -300 0 0 {name=l14 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 340 -300 0 1 {name=l15 sig_type=std_logic lab=LATCH}
T {rises as phase 2 ends, before any phase-1 switch} 360 -340 0 0 0.2 0.2 {}
T {phase 2 feedback delay} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=RG2 w=0.5u l=12.5u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -180 0 1 {name=l16 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 100 -120 0 1 {name=l17 sig_type=std_logic lab=ramp2}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=CG2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 1 {name=l18 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 200 -120 0 1 {name=l19 sig_type=std_logic lab=VSSD}
T {6.5 kohm, 110 fF: gap of 1.6 ns at tt} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -150 0 0 {name=xk2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 320 -150 0 0 {name=l20 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 400 -150 0 1 {name=l21 sig_type=std_logic lab=knee2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -150 0 0 {name=xt2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=knee2}
C {lab_pin.sym} 560 -150 0 1 {name=l23 sig_type=std_logic lab=taper2}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CT2 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l24 sig_type=std_logic lab=taper2}
C {lab_pin.sym} 600 -120 0 1 {name=l25 sig_type=std_logic lab=VSSD}
T {90 fF: about as slow as the ramp's last time step} 560 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 -150 0 0 {name=xf2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 680 -150 0 0 {name=l26 sig_type=std_logic lab=taper2}
C {lab_pin.sym} 760 -150 0 1 {name=l27 sig_type=std_logic lab=p2fbn}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CF2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l28 sig_type=std_logic lab=p2fbn}
C {lab_pin.sym} 800 -120 0 1 {name=l29 sig_type=std_logic lab=VSSD}
T {60 fF: faster again before the gate} 760 -70 0 0 0.2 0.2 {}
T {phase 1} 40 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 100 0 0 {name=xn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 80 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 40 120 0 0 {name=l31 sig_type=std_logic lab=p2fbn}
C {lab_pin.sym} 160 100 0 1 {name=l32 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 100 0 0 {name=xb1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 100 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 100 0 1 {name=l34 sig_type=std_logic lab=PH1E}
T {early phase 1, bottom plates} 260 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 100 0 0 {name=xd1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l35 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 540 100 0 1 {name=l36 sig_type=std_logic lab=d1}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 700 100 0 0 {name=xb1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 100 0 0 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 100 0 1 {name=l38 sig_type=std_logic lab=PH1}
T {phase 1 feedback delay} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=RG1 w=0.5u l=14.3u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 1 {name=l39 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 100 380 0 1 {name=l40 sig_type=std_logic lab=ramp1}
T {7.4 kohm, 110 fF: gap of 1.5 ns at tt} 40 400 0 0 0.2 0.2 {}
T {loaded stages as in phase 2} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 350 0 0 {name=CG1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l41 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 200 380 0 1 {name=l42 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 350 0 0 {name=xk1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 320 350 0 0 {name=l43 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 400 350 0 1 {name=l44 sig_type=std_logic lab=knee1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 350 0 0 {name=xt1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 480 350 0 0 {name=l45 sig_type=std_logic lab=knee1}
C {lab_pin.sym} 560 350 0 1 {name=l46 sig_type=std_logic lab=taper1}
C {sg13g2_pr/cap_cmim.sym} 600 350 0 0 {name=CT1 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 1 {name=l47 sig_type=std_logic lab=taper1}
C {lab_pin.sym} 600 380 0 1 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 350 0 0 {name=xf1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 680 350 0 0 {name=l49 sig_type=std_logic lab=taper1}
C {lab_pin.sym} 760 350 0 1 {name=l50 sig_type=std_logic lab=p1fbn}
C {sg13g2_pr/cap_cmim.sym} 800 350 0 0 {name=CF1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 320 0 1 {name=l51 sig_type=std_logic lab=p1fbn}
C {lab_pin.sym} 800 380 0 1 {name=l52 sig_type=std_logic lab=VSSD}
T {PH1D delay} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=RD w=0.5u l=23u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l53 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 100 630 0 1 {name=l54 sig_type=std_logic lab=rampd}
T {12 kohm, 120 fF: PH1D 2.8 ns after PH1 at tt} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CD model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l55 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 200 630 0 1 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 600 0 0 {name=xkd VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 320 600 0 0 {name=l57 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 400 600 0 1 {name=l58 sig_type=std_logic lab=kneed}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 600 0 0 {name=xtd1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 480 600 0 0 {name=l59 sig_type=std_logic lab=kneed}
C {lab_pin.sym} 560 600 0 1 {name=l60 sig_type=std_logic lab=taperd1}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CTD1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l61 sig_type=std_logic lab=taperd1}
C {lab_pin.sym} 600 630 0 1 {name=l62 sig_type=std_logic lab=VSSD}
T {110, 75 and 50 fF: the time step shrinks by about a quarter a stage} 560 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 600 0 0 {name=xtd2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 680 600 0 0 {name=l63 sig_type=std_logic lab=taperd1}
C {lab_pin.sym} 760 600 0 1 {name=l64 sig_type=std_logic lab=taperd2}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CTD2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 sig_type=std_logic lab=taperd2}
C {lab_pin.sym} 800 630 0 1 {name=l66 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 600 0 0 {name=xtd3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 880 600 0 0 {name=l67 sig_type=std_logic lab=taperd2}
C {lab_pin.sym} 960 600 0 1 {name=l68 sig_type=std_logic lab=pd}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CTD3 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l69 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1000 630 0 1 {name=l70 sig_type=std_logic lab=VSSD}
T {The longer ramp lets the step grow further, so it needs a third loaded stage.} 560 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 600 0 0 {name=xd1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1140 580 0 0 {name=l71 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1140 620 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 600 0 1 {name=l73 sig_type=std_logic lab=n1d}
T {falls with PH1} 1160 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1400 600 0 0 {name=xb1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1360 600 0 0 {name=l74 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 1440 600 0 1 {name=l75 sig_type=std_logic lab=PH1D}
T {reset release} 40 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 150 850 0 0 {name=xrff VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 830 0 0 {name=l76 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 850 0 0 {name=l77 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 60 870 0 0 {name=l78 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 240 830 0 1 {name=l79 sig_type=std_logic lab=rq}
C {lab_pin.sym} 240 850 0 1 {name=l80 sig_type=std_logic lab=rqn}
T {RSTN is released on the rising clock edge, so the first PH1D follows a real decision} 210 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 450 850 0 0 {name=xrb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 410 850 0 0 {name=l81 sig_type=std_logic lab=rqn}
C {lab_pin.sym} 490 850 0 1 {name=l82 sig_type=std_logic lab=RST}
