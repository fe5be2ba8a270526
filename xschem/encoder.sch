v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* encoder.sch    thermometer to binary with the reset mid code
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -750 -400 0 0 {name=p_vddd lab=VDDD}
C {iopin.sym} -750 -380 0 0 {name=p_vssd lab=VSSD}
C {ipin.sym} -900 -360 0 0 {name=p_rst lab=RST}
C {ipin.sym} -900 -340 0 0 {name=p_t2 lab=T2}
C {ipin.sym} -900 -320 0 0 {name=p_t4 lab=T4}
C {ipin.sym} -900 -300 0 0 {name=p_t6 lab=T6}
C {ipin.sym} -900 -280 0 0 {name=p_t8 lab=T8}
C {ipin.sym} -900 -260 0 0 {name=p_t10 lab=T10}
C {ipin.sym} -900 -240 0 0 {name=p_t12 lab=T12}
C {ipin.sym} -900 -220 0 0 {name=p_t14 lab=T14}
C {ipin.sym} -900 -200 0 0 {name=p_t15 lab=T15}
C {ipin.sym} -900 -180 0 0 {name=p_tb1 lab=TB1}
C {ipin.sym} -900 -160 0 0 {name=p_tb3 lab=TB3}
C {ipin.sym} -900 -140 0 0 {name=p_tb4 lab=TB4}
C {ipin.sym} -900 -120 0 0 {name=p_tb5 lab=TB5}
C {ipin.sym} -900 -100 0 0 {name=p_tb7 lab=TB7}
C {ipin.sym} -900 -80 0 0 {name=p_tb8 lab=TB8}
C {ipin.sym} -900 -60 0 0 {name=p_tb9 lab=TB9}
C {ipin.sym} -900 -40 0 0 {name=p_tb11 lab=TB11}
C {ipin.sym} -900 -20 0 0 {name=p_tb12 lab=TB12}
C {ipin.sym} -900 0 0 0 {name=p_tb13 lab=TB13}
C {opin.sym} -750 20 0 0 {name=p_b0 lab=B0}
C {opin.sym} -750 40 0 0 {name=p_b1 lab=B1}
C {opin.sym} -750 60 0 0 {name=p_b2 lab=B2}
C {opin.sym} -750 80 0 0 {name=p_b3 lab=B3}
T {RST inverted for bit 3} 0 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=X1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=RST}
C {lab_pin.sym} 40 -100 0 1 {name=l2 sig_type=std_logic lab=RSTB}
T {minimum, RST is static while the loop runs} -40 -140 0 0 0.2 0.2 {layer=4}
T {Bits 3 and 2, one level} 600 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 -100 0 0 {name=X2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 640 -120 0 0 {name=l3 sig_type=std_logic lab=TB8}
C {lab_pin.sym} 640 -80 0 0 {name=l4 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 760 -100 0 1 {name=l5 sig_type=std_logic lab=B3}
T {T8 or reset, minimum for one DAC driver input} 660 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 700 250 0 0 {name=X3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 620 170 0 0 {name=l6 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 620 210 0 0 {name=l7 sig_type=std_logic lab=TB12}
C {lab_pin.sym} 620 250 0 0 {name=l8 sig_type=std_logic lab=T8}
C {lab_pin.sym} 620 290 0 0 {name=l9 sig_type=std_logic lab=TB12}
C {lab_pin.sym} 620 330 0 0 {name=l10 sig_type=std_logic lab=RST}
C {lab_pin.sym} 780 250 0 1 {name=l11 sig_type=std_logic lab=B2}
T {T4 and not T8, or T12, low in reset, as X2} 660 130 0 0 0.2 0.2 {layer=4}
T {Bit 1, two levels} 1400 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1500 -100 0 0 {name=X4 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1420 -160 0 0 {name=l12 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1420 -120 0 0 {name=l13 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1420 -80 0 0 {name=l14 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1420 -40 0 0 {name=l15 sig_type=std_logic lab=TB8}
C {lab_pin.sym} 1580 -100 0 1 {name=l16 sig_type=std_logic lab=N1}
T {codes 2, 3, 6 and 7, minimum size} 1460 -200 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1500 200 0 0 {name=X5 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1420 160 0 0 {name=l17 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1420 200 0 0 {name=l18 sig_type=std_logic lab=TB12}
C {lab_pin.sym} 1420 240 0 0 {name=l19 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1580 200 0 1 {name=l20 sig_type=std_logic lab=N2}
T {codes 10, 11, 14 and 15, minimum size} 1460 120 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1900 50 0 0 {name=X6 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 1820 10 0 0 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1820 50 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 90 0 0 {name=l23 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1980 50 0 1 {name=l24 sig_type=std_logic lab=B1}
T {low in reset, as X2} 1860 -30 0 0 0.2 0.2 {layer=4}
T {Bit 0, one-hot odd codes, then three levels} 2600 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 -100 0 0 {name=X7 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 -120 0 0 {name=l25 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2640 -80 0 0 {name=l26 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2760 -100 0 1 {name=l27 sig_type=std_logic lab=E1}
T {code 1, minimum size} 2660 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 100 0 0 {name=X8 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 80 0 0 {name=l28 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2640 120 0 0 {name=l29 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2760 100 0 1 {name=l30 sig_type=std_logic lab=E3}
T {code 3} 2660 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 300 0 0 {name=X9 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 280 0 0 {name=l31 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 2640 320 0 0 {name=l32 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2760 300 0 1 {name=l33 sig_type=std_logic lab=E5}
T {code 5} 2660 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 500 0 0 {name=X10 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 480 0 0 {name=l34 sig_type=std_logic lab=TB7}
C {lab_pin.sym} 2640 520 0 0 {name=l35 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2760 500 0 1 {name=l36 sig_type=std_logic lab=E7}
T {code 7} 2660 440 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 700 0 0 {name=X11 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 680 0 0 {name=l37 sig_type=std_logic lab=TB9}
C {lab_pin.sym} 2640 720 0 0 {name=l38 sig_type=std_logic lab=T10}
C {lab_pin.sym} 2760 700 0 1 {name=l39 sig_type=std_logic lab=E9}
T {code 9} 2660 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 900 0 0 {name=X12 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 880 0 0 {name=l40 sig_type=std_logic lab=TB11}
C {lab_pin.sym} 2640 920 0 0 {name=l41 sig_type=std_logic lab=T12}
C {lab_pin.sym} 2760 900 0 1 {name=l42 sig_type=std_logic lab=E11}
T {code 11} 2660 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2700 1100 0 0 {name=X13 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 2640 1080 0 0 {name=l43 sig_type=std_logic lab=TB13}
C {lab_pin.sym} 2640 1120 0 0 {name=l44 sig_type=std_logic lab=T14}
C {lab_pin.sym} 2760 1100 0 1 {name=l45 sig_type=std_logic lab=E13}
T {code 13} 2660 1040 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 3100 200 0 0 {name=X14 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 3040 140 0 0 {name=l46 sig_type=std_logic lab=E1}
C {lab_pin.sym} 3040 180 0 0 {name=l47 sig_type=std_logic lab=E3}
C {lab_pin.sym} 3040 220 0 0 {name=l48 sig_type=std_logic lab=E5}
C {lab_pin.sym} 3040 260 0 0 {name=l49 sig_type=std_logic lab=E7}
C {lab_pin.sym} 3160 200 0 1 {name=l50 sig_type=std_logic lab=LB}
T {no odd code below 8, minimum size} 3060 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 3100 800 0 0 {name=X15 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 3040 740 0 0 {name=l51 sig_type=std_logic lab=E9}
C {lab_pin.sym} 3040 780 0 0 {name=l52 sig_type=std_logic lab=E11}
C {lab_pin.sym} 3040 820 0 0 {name=l53 sig_type=std_logic lab=E13}
C {lab_pin.sym} 3040 860 0 0 {name=l54 sig_type=std_logic lab=T15}
C {lab_pin.sym} 3160 800 0 1 {name=l55 sig_type=std_logic lab=UB}
T {no odd code from 8 up, as X14} 3060 700 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3500 500 0 0 {name=X16 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {lab_pin.sym} 3420 460 0 0 {name=l56 sig_type=std_logic lab=LB}
C {lab_pin.sym} 3420 500 0 0 {name=l57 sig_type=std_logic lab=UB}
C {lab_pin.sym} 3420 540 0 0 {name=l58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 3580 500 0 1 {name=l59 sig_type=std_logic lab=B0}
T {low in reset, as X2} 3460 420 0 0 0.2 0.2 {layer=4}
