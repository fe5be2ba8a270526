v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* encoder.sch    bubble-tolerant thermometer-to-binary encoder
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -750 -400 0 0 {name=p_vddd lab=VDDD}
C {iopin.sym} -750 -380 0 0 {name=p_vssd lab=VSSD}
C {ipin.sym} -900 -360 0 0 {name=p_t1 lab=T1}
C {ipin.sym} -900 -340 0 0 {name=p_t2 lab=T2}
C {ipin.sym} -900 -320 0 0 {name=p_t3 lab=T3}
C {ipin.sym} -900 -300 0 0 {name=p_t4 lab=T4}
C {ipin.sym} -900 -280 0 0 {name=p_t5 lab=T5}
C {ipin.sym} -900 -260 0 0 {name=p_t6 lab=T6}
C {ipin.sym} -900 -240 0 0 {name=p_t7 lab=T7}
C {ipin.sym} -900 -220 0 0 {name=p_t8 lab=T8}
C {ipin.sym} -900 -200 0 0 {name=p_t9 lab=T9}
C {ipin.sym} -900 -180 0 0 {name=p_t10 lab=T10}
C {ipin.sym} -900 -160 0 0 {name=p_t11 lab=T11}
C {ipin.sym} -900 -140 0 0 {name=p_t12 lab=T12}
C {ipin.sym} -900 -120 0 0 {name=p_t13 lab=T13}
C {ipin.sym} -900 -100 0 0 {name=p_t14 lab=T14}
C {ipin.sym} -900 -80 0 0 {name=p_t15 lab=T15}
C {opin.sym} -750 -60 0 0 {name=p_b0 lab=B0}
C {opin.sym} -750 -40 0 0 {name=p_b1 lab=B1}
C {opin.sym} -750 -20 0 0 {name=p_b2 lab=B2}
C {opin.sym} -750 0 0 0 {name=p_b3 lab=B3}
T {Thermometer to Gray, then Gray to binary} -100 -150 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 0 0 0 {name=X1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 20 0 0 {name=l1 sig_type=std_logic lab=T1}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=T3}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=N1}
T {edge term of Gray bit 0, minimum size} -40 -60 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 200 0 0 {name=X2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 220 0 0 {name=l4 sig_type=std_logic lab=T5}
C {lab_pin.sym} -60 180 0 0 {name=l5 sig_type=std_logic lab=T7}
C {lab_pin.sym} 60 200 0 1 {name=l6 sig_type=std_logic lab=N5}
T {as X1} -40 140 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 400 0 0 {name=X3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 420 0 0 {name=l7 sig_type=std_logic lab=T9}
C {lab_pin.sym} -60 380 0 0 {name=l8 sig_type=std_logic lab=T11}
C {lab_pin.sym} 60 400 0 1 {name=l9 sig_type=std_logic lab=N9}
T {as X1} -40 340 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 600 0 0 {name=X4 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 620 0 0 {name=l10 sig_type=std_logic lab=T13}
C {lab_pin.sym} -60 580 0 0 {name=l11 sig_type=std_logic lab=T15}
C {lab_pin.sym} 60 600 0 1 {name=l12 sig_type=std_logic lab=N13}
T {as X1} -40 540 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 350 300 0 0 {name=X5 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 290 240 0 0 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 290 280 0 0 {name=l14 sig_type=std_logic lab=N5}
C {lab_pin.sym} 290 320 0 0 {name=l15 sig_type=std_logic lab=N9}
C {lab_pin.sym} 290 360 0 0 {name=l16 sig_type=std_logic lab=N13}
C {lab_pin.sym} 410 300 0 1 {name=l17 sig_type=std_logic lab=G0}
T {Gray bit 0, minimum size} 310 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 900 0 0 {name=X6 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 920 0 0 {name=l18 sig_type=std_logic lab=T2}
C {lab_pin.sym} -60 880 0 0 {name=l19 sig_type=std_logic lab=T6}
C {lab_pin.sym} 60 900 0 1 {name=l20 sig_type=std_logic lab=N2}
T {edge term of Gray bit 1, minimum size} -40 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 1100 0 0 {name=X7 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 1120 0 0 {name=l21 sig_type=std_logic lab=T10}
C {lab_pin.sym} -60 1080 0 0 {name=l22 sig_type=std_logic lab=T14}
C {lab_pin.sym} 60 1100 0 1 {name=l23 sig_type=std_logic lab=N10}
T {as X6} -40 1040 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 350 1000 0 0 {name=X8 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 290 980 0 0 {name=l24 sig_type=std_logic lab=N2}
C {lab_pin.sym} 290 1020 0 0 {name=l25 sig_type=std_logic lab=N10}
C {lab_pin.sym} 410 1000 0 1 {name=l26 sig_type=std_logic lab=G1}
T {Gray bit 1, minimum size} 310 940 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 1350 0 0 {name=X9 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -60 1330 0 0 {name=l27 sig_type=std_logic lab=T12}
C {lab_pin.sym} -60 1370 0 0 {name=l28 sig_type=std_logic lab=T4}
C {lab_pin.sym} 60 1350 0 1 {name=l29 sig_type=std_logic lab=G2}
T {Gray bit 2, minimum size} -40 1290 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 1550 0 0 {name=X10 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 660 1550 0 0 {name=l30 sig_type=std_logic lab=T8}
C {lab_pin.sym} 740 1550 0 1 {name=l31 sig_type=std_logic lab=B3}
T {T8 is Gray bit 3, buffered to B3} 660 1490 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 700 1350 0 0 {name=X11 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 640 1330 0 0 {name=l32 sig_type=std_logic lab=T8}
C {lab_pin.sym} 640 1370 0 0 {name=l33 sig_type=std_logic lab=G2}
C {lab_pin.sym} 760 1350 0 1 {name=l34 sig_type=std_logic lab=B2}
T {drives one DAC driver input} 660 1290 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1050 1100 0 0 {name=X12 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 990 1080 0 0 {name=l35 sig_type=std_logic lab=B2}
C {lab_pin.sym} 990 1120 0 0 {name=l36 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1110 1100 0 1 {name=l37 sig_type=std_logic lab=B1}
T {as X11} 1010 1040 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 700 600 0 0 {name=X13 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 640 580 0 0 {name=l38 sig_type=std_logic lab=G1}
C {lab_pin.sym} 640 620 0 0 {name=l39 sig_type=std_logic lab=G0}
C {lab_pin.sym} 760 600 0 1 {name=l40 sig_type=std_logic lab=G01}
T {parallel with X11 to save a level} 660 540 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1050 800 0 0 {name=X14 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 990 780 0 0 {name=l41 sig_type=std_logic lab=B2}
C {lab_pin.sym} 990 820 0 0 {name=l42 sig_type=std_logic lab=G01}
C {lab_pin.sym} 1110 800 0 1 {name=l43 sig_type=std_logic lab=B0}
T {as X11} 1010 740 0 0 0.2 0.2 {layer=4}
