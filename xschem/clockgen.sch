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
T {clockgen    non-overlapping phases, PH1D and reset release} -400 -480 0 0 0.4 0.4 {}
T {Phase 1 while CLK is low, phase 2 while it is high} -400 -440 0 0 0.25 0.25 {}
T {Delays are RC ramps into a gate rather than chains of delay cells, which keeps} -400 -200 0 0 0.2 0.2 {}
T {the whole-modulator transient to a few sharp edges a clock} -400 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -100 0 0 {name=xin VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -240 -100 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -160 -100 0 1 {name=l13 sig_type=std_logic lab=ck}
T {bench clock} -140 -140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 0 0 0 {name=xinb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -240 0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} -160 0 0 1 {name=l15 sig_type=std_logic lab=ckb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 -300 0 0 {name=xn2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 -320 0 0 {name=l16 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 40 -280 0 0 {name=l17 sig_type=std_logic lab=p1fb}
C {lab_pin.sym} 160 -300 0 1 {name=l18 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 -300 0 0 {name=xb2e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 -300 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 340 -300 0 1 {name=l20 sig_type=std_logic lab=PH2E}
T {early phase 2, bottom plates} 360 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 -300 0 0 {name=xd2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 -300 0 0 {name=l21 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 540 -300 0 1 {name=l22 sig_type=std_logic lab=d2}
T {PH2 opens about 0.4 ns after PH2E} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 700 -300 0 0 {name=xb2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 -300 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 -300 0 1 {name=l24 sig_type=std_logic lab=PH2}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RG2 w=0.5u l=19u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l25 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 900 -270 0 1 {name=l26 sig_type=std_logic lab=p2fb}
T {10 kohm, 0.15 pF: gap of about 1 ns} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CG2 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l27 sig_type=std_logic lab=p2fb}
C {lab_pin.sym} 1000 -270 0 1 {name=l28 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 0 0 0 {name=xn1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 40 -20 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 40 20 0 0 {name=l30 sig_type=std_logic lab=p2fb}
C {lab_pin.sym} 160 0 0 1 {name=l31 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 0 0 0 {name=xb1e VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 0 0 1 {name=l33 sig_type=std_logic lab=PH1E}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 0 0 0 {name=xd1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 460 0 0 0 {name=l34 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 540 0 0 1 {name=l35 sig_type=std_logic lab=d1}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 700 0 0 0 {name=xb1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 0 0 0 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 0 0 1 {name=l37 sig_type=std_logic lab=PH1}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RG1 w=0.5u l=19u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l38 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 900 30 0 1 {name=l39 sig_type=std_logic lab=p1fb}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CG1 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l40 sig_type=std_logic lab=p1fb}
C {lab_pin.sym} 1000 30 0 1 {name=l41 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=RD w=0.5u l=19u model=rppd body=VSSD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 1 {name=l42 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 100 280 0 1 {name=l43 sig_type=std_logic lab=pd}
T {10 kohm, 0.33 pF: PH1D 3 ns after PH1 at tt} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CD model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 1 {name=l44 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 280 0 1 {name=l45 sig_type=std_logic lab=VSSD}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 250 0 0 {name=xd1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 340 230 0 0 {name=l46 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 340 270 0 0 {name=l47 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 250 0 1 {name=l48 sig_type=std_logic lab=n1d}
T {falls with PH1} 460 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 600 250 0 0 {name=xb1d VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 560 250 0 0 {name=l49 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 640 250 0 1 {name=l50 sig_type=std_logic lab=PH1D}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 450 0 0 {name=xlat VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 260 450 0 0 {name=l51 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 340 450 0 1 {name=l52 sig_type=std_logic lab=LATCH}
T {rises as phase 2 ends, before any phase-1 switch} 360 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 150 650 0 0 {name=xrff VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 60 630 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 650 0 0 {name=l54 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 60 670 0 0 {name=l55 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 240 630 0 1 {name=l56 sig_type=std_logic lab=rq}
C {lab_pin.sym} 240 650 0 1 {name=l57 sig_type=std_logic lab=rqn}
T {RSTN is released on the rising clock edge, so the first PH1D follows a real decision} 210 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 450 650 0 0 {name=xrb VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 410 650 0 0 {name=l58 sig_type=std_logic lab=rqn}
C {lab_pin.sym} 490 650 0 1 {name=l59 sig_type=std_logic lab=RST}
