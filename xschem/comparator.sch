v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* comparator.sch    StrongARM comparator with two input pairs and SR latch
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -750 -400 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -750 -380 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -900 -360 0 0 {name=p_inp lab=INP}
C {ipin.sym} -900 -340 0 0 {name=p_inn lab=INN}
C {ipin.sym} -900 -320 0 0 {name=p_refp lab=REFP}
C {ipin.sym} -900 -300 0 0 {name=p_refn lab=REFN}
C {ipin.sym} -900 -280 0 0 {name=p_clkb lab=CLKB}
C {ipin.sym} -900 -260 0 0 {name=p_clkr lab=CLKR}
C {opin.sym} -750 -240 0 0 {name=p_q lab=Q}
C {opin.sym} -750 -220 0 0 {name=p_qb lab=QB}
T {StrongARM core, INP with REFP on one tail, INN with REFN on the other} -200 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MT1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {narrow, limits the pair current and raises gm/I before the latch} 60 -745 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MT2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l5 sig_type=std_logic lab=S2}
C {lab_pin.sym} 780 -700 0 0 {name=l6 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 -730 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {own tail keeps the pair near 0.475 V on} 860 -745 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=M1
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l9 sig_type=std_logic lab=DX}
C {lab_pin.sym} -220 -500 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -530 0 1 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} -180 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {3 um2 of gate for offset} -140 -545 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M3
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l13 sig_type=std_logic lab=DY}
C {lab_pin.sym} 180 -500 0 0 {name=l14 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 -530 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {equal to M1} 260 -545 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M2
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l17 sig_type=std_logic lab=DY}
C {lab_pin.sym} 580 -500 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -530 0 1 {name=l19 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {equal to M1} 660 -545 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=M4
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 sig_type=std_logic lab=DX}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1020 -530 0 1 {name=l23 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {equal to M1} 1060 -545 0 0 0.2 0.2 {layer=4}
T {Dummy channels, emptied as CLKB falls, offset the kick of the tails} -200 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -950 0 0 {name=MD1
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 -920 0 1 {name=l25 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -220 -950 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -980 0 1 {name=l27 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -180 -950 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {half of M1, trimmed for zero kick offset} -140 -995 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -950 0 0 {name=MD2
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -920 0 1 {name=l29 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 180 -950 0 0 {name=l30 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 -980 0 1 {name=l31 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 -950 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {half of M1, trimmed for zero kick offset} 260 -995 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -950 0 0 {name=MD3
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -920 0 1 {name=l33 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 580 -950 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -980 0 1 {name=l35 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 -950 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {half of M1, trimmed for zero kick offset} 660 -995 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -950 0 0 {name=MD4
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -920 0 1 {name=l37 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 980 -950 0 0 {name=l38 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1020 -980 0 1 {name=l39 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1020 -950 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {half of M1, trimmed for zero kick offset} 1060 -995 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M5
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l41 sig_type=std_logic lab=OX}
C {lab_pin.sym} -20 -250 0 0 {name=l42 sig_type=std_logic lab=OY}
C {lab_pin.sym} 20 -280 0 1 {name=l43 sig_type=std_logic lab=DX}
C {lab_pin.sym} 20 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {small, so DX and DY integrate first} 60 -295 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M6
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l45 sig_type=std_logic lab=OY}
C {lab_pin.sym} 780 -250 0 0 {name=l46 sig_type=std_logic lab=OX}
C {lab_pin.sym} 820 -280 0 1 {name=l47 sig_type=std_logic lab=DY}
C {lab_pin.sym} 820 -250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {equal to M5} 860 -295 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M7
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l49 sig_type=std_logic lab=OX}
C {lab_pin.sym} -20 -50 0 0 {name=l50 sig_type=std_logic lab=OY}
C {lab_pin.sym} 20 -20 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {regeneration, light load} 60 -95 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M8
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l53 sig_type=std_logic lab=OY}
C {lab_pin.sym} 780 -50 0 0 {name=l54 sig_type=std_logic lab=OX}
C {lab_pin.sym} 820 -20 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {equal to M7} 860 -95 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l57 sig_type=std_logic lab=DX}
C {lab_pin.sym} -220 200 0 0 {name=l58 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} -180 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {held by CLKR until the tail nodes settle} -140 155 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l61 sig_type=std_logic lab=OX}
C {lab_pin.sym} 180 200 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum switch} 260 155 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l65 sig_type=std_logic lab=OY}
C {lab_pin.sym} 580 200 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum switch} 660 155 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l69 sig_type=std_logic lab=DY}
C {lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 1020 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MR1} 1060 155 0 0 0.2 0.2 {layer=4}
T {SR latch on OX and OY} 1500 -330 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 -100 0 0 {name=X6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1860 -100 0 0 {name=l83 sig_type=std_logic lab=OY}
C {lab_pin.sym} 1940 -100 0 1 {name=l85 sig_type=std_logic lab=YB}
T {buffers OY from the latch, whose state would load it} 1840 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 100 0 0 {name=X7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1860 100 0 0 {name=l86 sig_type=std_logic lab=OX}
C {lab_pin.sym} 1940 100 0 1 {name=l88 sig_type=std_logic lab=XB}
T {as X6} 1840 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -100 0 0 {name=X8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2140 -120 0 0 {name=l91 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2140 -80 0 0 {name=l92 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2260 -100 0 1 {name=l93 sig_type=std_logic lab=Q}
T {holds Q until the next decision} 2160 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 100 0 0 {name=X9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2140 80 0 0 {name=l94 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2140 120 0 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 100 0 1 {name=l96 sig_type=std_logic lab=QB}
T {as X8} 2160 40 0 0 0.2 0.2 {layer=4}
