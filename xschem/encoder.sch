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
T {RST inverted for bit 3} -100 -300 0 0 0.4 0.4 {}
T {Bits 3 and 2, one level} 200 -300 0 0 0.4 0.4 {}
T {T4 and not T8, or T12, low in reset, as X2} 220 150 0 0 0.2 0.2 {layer=4}
T {Bit 1, two levels} 800 -300 0 0 0.4 0.4 {}
T {Bit 0, one-hot odd codes, then three levels} 1600 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 470 0 0 {name=p_vddd lab=VDDD}
C {iopin.sym} -400 500 0 0 {name=p_vssd lab=VSSD}
C {ipin.sym} -400 -100 0 0 {name=p_rst lab=RST}
C {ipin.sym} -400 -70 0 0 {name=p_t2 lab=T2}
C {ipin.sym} -400 -40 0 0 {name=p_t4 lab=T4}
C {ipin.sym} -400 -10 0 0 {name=p_t6 lab=T6}
C {ipin.sym} -400 20 0 0 {name=p_t8 lab=T8}
C {ipin.sym} -400 50 0 0 {name=p_t10 lab=T10}
C {ipin.sym} -400 80 0 0 {name=p_t12 lab=T12}
C {ipin.sym} -400 110 0 0 {name=p_t14 lab=T14}
C {ipin.sym} -400 140 0 0 {name=p_t15 lab=T15}
C {ipin.sym} -400 170 0 0 {name=p_tb1 lab=TB1}
C {ipin.sym} -400 200 0 0 {name=p_tb3 lab=TB3}
C {ipin.sym} -400 230 0 0 {name=p_tb4 lab=TB4}
C {ipin.sym} -400 260 0 0 {name=p_tb5 lab=TB5}
C {ipin.sym} -400 290 0 0 {name=p_tb7 lab=TB7}
C {ipin.sym} -400 320 0 0 {name=p_tb8 lab=TB8}
C {ipin.sym} -400 350 0 0 {name=p_tb9 lab=TB9}
C {ipin.sym} -400 380 0 0 {name=p_tb11 lab=TB11}
C {ipin.sym} -400 410 0 0 {name=p_tb12 lab=TB12}
C {ipin.sym} -400 440 0 0 {name=p_tb13 lab=TB13}
C {opin.sym} 2590 500 0 0 {name=p_b0 lab=B0}
C {opin.sym} 1340 50 0 0 {name=p_b1 lab=B1}
C {opin.sym} 440 250 0 0 {name=p_b2 lab=B2}
C {opin.sym} 420 -80 0 0 {name=p_b3 lab=B3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=X1 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {minimum, RST is static while the loop runs} -60 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -80 0 0 {name=X2 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {T8 or reset, minimum for one DAC driver input} 240 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 300 250 0 0 {name=X3 VDD=VDDD VSS=VSSD prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 900 -100 0 0 {name=X4 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {codes 2, 3, 6 and 7, minimum size} 820 -200 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 200 0 0 {name=X5 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {codes 10, 11, 14 and 15, minimum size} 820 110 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 50 0 0 {name=X6 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {low in reset, as X2} 1120 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -100 0 0 {name=X7 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 1, minimum size} 1640 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 100 0 0 {name=X8 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 3} 1640 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 300 0 0 {name=X9 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 5} 1640 240 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 500 0 0 {name=X10 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 7} 1640 440 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 700 0 0 {name=X11 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 9} 1640 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 900 0 0 {name=X12 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 11} 1640 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 1100 0 0 {name=X13 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {code 13} 1640 1040 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2100 200 0 0 {name=X14 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {no odd code below 8, minimum size} 2040 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2100 800 0 0 {name=X15 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {no odd code from 8 up, as X14} 2040 700 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2450 500 0 0 {name=X16 VDD=VDDD VSS=VSSD prefix=sg13g2_}
T {low in reset, as X2} 2370 410 0 0 0.2 0.2 {layer=4}
N -60 -100 -40 -100 {lab=RST}
N 40 -100 120 -100 {lab=RSTB}
N 120 -100 120 -60 {lab=RSTB}
N 120 -60 240 -60 {lab=RSTB}
N 220 -100 240 -100 {lab=TB8}
N 360 -80 420 -80 {lab=B3}
N 200 170 220 170 {lab=TB4}
N 200 210 220 210 {lab=TB12}
N 200 250 220 250 {lab=T8}
N 200 290 220 290 {lab=TB12}
N 200 330 220 330 {lab=RST}
N 380 250 440 250 {lab=B2}
N 800 -160 820 -160 {lab=T2}
N 800 -120 820 -120 {lab=TB4}
N 800 -80 820 -80 {lab=T6}
N 800 -40 820 -40 {lab=TB8}
N 800 160 820 160 {lab=T10}
N 800 200 820 200 {lab=TB12}
N 800 240 820 240 {lab=T14}
N 980 -100 1010 -100 {lab=N1}
N 1010 -100 1010 10 {lab=N1}
N 1010 10 1120 10 {lab=N1}
N 980 200 1030 200 {lab=N2}
N 1030 50 1030 200 {lab=N2}
N 1030 50 1120 50 {lab=N2}
N 1100 90 1120 90 {lab=RST}
N 1280 50 1340 50 {lab=B1}
N 1620 -120 1640 -120 {lab=TB1}
N 1620 -80 1640 -80 {lab=T2}
N 1620 80 1640 80 {lab=TB3}
N 1620 120 1640 120 {lab=T4}
N 1620 280 1640 280 {lab=TB5}
N 1620 320 1640 320 {lab=T6}
N 1620 480 1640 480 {lab=TB7}
N 1620 520 1640 520 {lab=T8}
N 1620 680 1640 680 {lab=TB9}
N 1620 720 1640 720 {lab=T10}
N 1620 880 1640 880 {lab=TB11}
N 1620 920 1640 920 {lab=T12}
N 1620 1080 1640 1080 {lab=TB13}
N 1620 1120 1640 1120 {lab=T14}
N 1760 -100 1900 -100 {}
N 1900 -100 1900 140 {}
N 1900 140 2040 140 {}
N 1760 100 1880 100 {}
N 1880 100 1880 180 {}
N 1880 180 2040 180 {}
N 1760 300 1900 300 {}
N 1900 220 1900 300 {}
N 1900 220 2040 220 {}
N 1760 500 1920 500 {}
N 1920 260 1920 500 {}
N 1920 260 2040 260 {}
N 1760 700 1900 700 {}
N 1900 700 1900 740 {}
N 1900 740 2040 740 {}
N 1760 900 1900 900 {}
N 1900 780 1900 900 {}
N 1900 780 2040 780 {}
N 1760 1100 1920 1100 {}
N 1920 820 1920 1100 {}
N 1920 820 2040 820 {}
N 2020 860 2040 860 {lab=T15}
N 2160 200 2260 200 {lab=LB}
N 2260 200 2260 460 {lab=LB}
N 2260 460 2370 460 {lab=LB}
N 2160 800 2280 800 {lab=UB}
N 2280 500 2280 800 {lab=UB}
N 2280 500 2370 500 {lab=UB}
N 2350 540 2370 540 {lab=RST}
N 2530 500 2590 500 {lab=B0}
C {lab_pin.sym} -60 -100 0 0 {name=l1 lab=RST}
C {lab_pin.sym} 220 -100 0 0 {name=l2 lab=TB8}
C {lab_pin.sym} 80 -100 1 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 200 170 0 0 {name=l4 lab=TB4}
C {lab_pin.sym} 200 210 0 0 {name=l5 lab=TB12}
C {lab_pin.sym} 200 250 0 0 {name=l6 lab=T8}
C {lab_pin.sym} 200 290 0 0 {name=l7 lab=TB12}
C {lab_pin.sym} 200 330 0 0 {name=l8 lab=RST}
C {lab_pin.sym} 800 -160 0 0 {name=l9 lab=T2}
C {lab_pin.sym} 800 -120 0 0 {name=l10 lab=TB4}
C {lab_pin.sym} 800 -80 0 0 {name=l11 lab=T6}
C {lab_pin.sym} 800 -40 0 0 {name=l12 lab=TB8}
C {lab_pin.sym} 800 160 0 0 {name=l13 lab=T10}
C {lab_pin.sym} 800 200 0 0 {name=l14 lab=TB12}
C {lab_pin.sym} 800 240 0 0 {name=l15 lab=T14}
C {lab_pin.sym} 1100 90 0 0 {name=l16 lab=RST}
C {lab_pin.sym} 1010 -40 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1030 120 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 1620 -120 0 0 {name=l19 lab=TB1}
C {lab_pin.sym} 1620 -80 0 0 {name=l20 lab=T2}
C {lab_pin.sym} 1620 80 0 0 {name=l21 lab=TB3}
C {lab_pin.sym} 1620 120 0 0 {name=l22 lab=T4}
C {lab_pin.sym} 1620 280 0 0 {name=l23 lab=TB5}
C {lab_pin.sym} 1620 320 0 0 {name=l24 lab=T6}
C {lab_pin.sym} 1620 480 0 0 {name=l25 lab=TB7}
C {lab_pin.sym} 1620 520 0 0 {name=l26 lab=T8}
C {lab_pin.sym} 1620 680 0 0 {name=l27 lab=TB9}
C {lab_pin.sym} 1620 720 0 0 {name=l28 lab=T10}
C {lab_pin.sym} 1620 880 0 0 {name=l29 lab=TB11}
C {lab_pin.sym} 1620 920 0 0 {name=l30 lab=T12}
C {lab_pin.sym} 1620 1080 0 0 {name=l31 lab=TB13}
C {lab_pin.sym} 1620 1120 0 0 {name=l32 lab=T14}
C {lab_pin.sym} 2020 860 0 0 {name=l33 lab=T15}
C {lab_pin.sym} 2350 540 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 2260 330 0 0 {name=l35 lab=LB}
C {lab_pin.sym} 2280 650 0 1 {name=l36 lab=UB}
