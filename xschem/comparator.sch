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
T {StrongARM core, INP with REFP on one tail, INN with REFN on the other} -600 -100 0 0 0.4 0.4 {}
T {Dummy channels, emptied as CLKB falls, offset the kick of the tails} -600 -340 0 0 0.3 0.3 {}
T {SR latch on OX and OY} 860 40 0 0 0.4 0.4 {}
C {iopin.sym} -380 -20 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -680 680 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -510 200 0 0 {name=p_inp lab=INP}
C {ipin.sym} 510 200 2 0 {name=p_inn lab=INN}
C {ipin.sym} -210 200 0 0 {name=p_refp lab=REFP}
C {ipin.sym} 210 200 2 0 {name=p_refn lab=REFN}
C {ipin.sym} -900 -60 0 0 {name=p_clkb lab=CLKB}
C {ipin.sym} -900 -30 0 0 {name=p_clkr lab=CLKR}
C {opin.sym} 1280 420 0 0 {name=p_q lab=Q}
C {opin.sym} 1280 220 0 0 {name=p_qb lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=MT1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {narrow, limits the pair current and raises gm/I before the latch} -270 98 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 1 {name=MT2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {own tail keeps the pair near 0.475 V on} 290 98 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 200 0 0 {name=M1
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {3 um2 of gate for offset} -420 238 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 200 0 0 {name=M3
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {equal to M1} -120 238 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 1 {name=M2
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {equal to M1} 440 238 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 1 {name=M4
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {equal to M1} 140 238 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -200 0 0 {name=MD1
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half of M1, trimmed for zero kick offset} -510 -140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MD2
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half of M1, trimmed for zero kick offset} -210 -140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=MD3
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half of M1, trimmed for zero kick offset} 390 -140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MD4
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half of M1, trimmed for zero kick offset} 90 -140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 420 0 0 {name=M5
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {small, so DX and DY integrate first} -190 458 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 420 0 1 {name=M6
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {equal to M5} 210 458 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 560 0 0 {name=M7
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {regeneration, light load} -190 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 560 0 1 {name=M8
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {equal to M7} 210 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 560 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {held by CLKR until the tail nodes settle} -570 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 560 0 0 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {minimum switch} -370 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 1 {name=MR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {minimum switch} 390 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 1 {name=MR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {as MR1} 590 598 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=X6 VDD=VDD VSS=VSS prefix=sg13g2_}
T {buffers OY from the latch, whose state would load it} 860 470 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 200 0 0 {name=X7 VDD=VDD VSS=VSS prefix=sg13g2_}
T {as X6} 860 130 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 420 0 0 {name=X8 VDD=VDD VSS=VSS prefix=sg13g2_}
T {holds Q until the next decision} 1060 490 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 220 0 0 {name=X9 VDD=VDD VSS=VSS prefix=sg13g2_}
T {as X8} 1060 150 0 0 0.2 0.2 {layer=4}
N -280 -20 -280 30 {lab=VDD}
N -280 30 -280 60 {lab=VDD}
N -340 60 -320 60 {lab=CLKB}
N 280 -20 280 30 {lab=VDD}
N 280 30 280 60 {lab=VDD}
N 320 60 340 60 {lab=CLKB}
N -280 90 -280 130 {}
N -430 130 -280 130 {}
N -280 130 -130 130 {}
N -430 130 -430 170 {}
N -130 130 -130 170 {}
N 280 90 280 130 {}
N 130 130 280 130 {}
N 280 130 430 130 {}
N 430 130 430 170 {}
N 130 130 130 170 {}
N -510 200 -470 200 {lab=INP}
N -210 200 -170 200 {lab=REFP}
N 170 200 210 200 {lab=REFN}
N 470 200 510 200 {lab=INN}
N -430 200 -410 200 {lab=VDD}
N -130 200 -110 200 {lab=VDD}
N 110 200 130 200 {lab=VDD}
N 410 200 430 200 {lab=VDD}
N -430 230 -430 280 {lab=DX}
N 130 230 130 280 {lab=DX}
N -580 280 -480 280 {lab=DX}
N -480 280 -430 280 {lab=DX}
N -430 280 -200 280 {lab=DX}
N -200 280 130 280 {lab=DX}
N -130 230 -130 300 {lab=DY}
N 430 230 430 300 {lab=DY}
N -130 300 200 300 {lab=DY}
N 200 300 430 300 {lab=DY}
N 430 300 520 300 {lab=DY}
N 520 300 580 300 {lab=DY}
N -480 260 -480 280 {lab=DX}
N 520 280 520 300 {lab=DY}
N -200 280 -200 390 {lab=DX}
N 200 300 200 390 {lab=DY}
N -200 420 -180 420 {lab=VDD}
N 180 420 200 420 {lab=VDD}
N -200 590 -200 680 {lab=VSS}
N 200 590 200 680 {lab=VSS}
N -200 560 -200 590 {lab=VSS}
N 200 560 200 590 {lab=VSS}
N -200 450 -200 460 {lab=OX}
N -200 460 -200 510 {lab=OX}
N -200 510 -200 530 {lab=OX}
N 200 450 200 460 {lab=OY}
N 200 460 200 490 {lab=OY}
N 200 490 200 530 {lab=OY}
N -240 420 -240 490 {lab=OY}
N -240 490 -240 560 {lab=OY}
N 240 420 240 510 {lab=OX}
N 240 510 240 560 {lab=OX}
N -240 490 200 490 {lab=OY}
N -200 510 240 510 {lab=OX}
N -580 280 -580 530 {lab=DX}
N -580 590 -580 680 {lab=VSS}
N -580 560 -580 590 {lab=VSS}
N -640 560 -620 560 {lab=CLKR}
N 580 300 580 530 {lab=DY}
N 580 590 580 680 {lab=VSS}
N 580 560 580 590 {lab=VSS}
N 620 560 640 560 {lab=CLKR}
N -380 460 -380 530 {lab=OX}
N -380 460 -200 460 {lab=OX}
N -380 590 -380 680 {lab=VSS}
N -380 560 -380 590 {lab=VSS}
N -440 560 -420 560 {lab=CLKB}
N 380 460 380 530 {lab=OY}
N 200 460 380 460 {lab=OY}
N 380 590 380 680 {lab=VSS}
N 380 560 380 590 {lab=VSS}
N 420 560 440 560 {lab=CLKB}
N -490 -200 -470 -200 {lab=INP}
N -430 -230 -350 -230 {lab=CLKB}
N -350 -230 -350 -200 {lab=CLKB}
N -350 -200 -350 -170 {lab=CLKB}
N -430 -170 -350 -170 {lab=CLKB}
N -350 -200 -330 -200 {lab=CLKB}
N -430 -200 -410 -200 {lab=VDD}
N -190 -200 -170 -200 {lab=REFP}
N -130 -230 -50 -230 {lab=CLKB}
N -50 -230 -50 -200 {lab=CLKB}
N -50 -200 -50 -170 {lab=CLKB}
N -130 -170 -50 -170 {lab=CLKB}
N -50 -200 -30 -200 {lab=CLKB}
N -130 -200 -110 -200 {lab=VDD}
N 110 -200 130 -200 {lab=REFN}
N 170 -230 250 -230 {lab=CLKB}
N 250 -230 250 -200 {lab=CLKB}
N 250 -200 250 -170 {lab=CLKB}
N 170 -170 250 -170 {lab=CLKB}
N 250 -200 270 -200 {lab=CLKB}
N 170 -200 190 -200 {lab=VDD}
N 410 -200 430 -200 {lab=INN}
N 470 -230 550 -230 {lab=CLKB}
N 550 -230 550 -200 {lab=CLKB}
N 550 -200 550 -170 {lab=CLKB}
N 470 -170 550 -170 {lab=CLKB}
N 550 -200 570 -200 {lab=CLKB}
N 470 -200 490 -200 {lab=VDD}
N 840 200 860 200 {lab=OX}
N 840 400 860 400 {lab=OY}
N 940 200 1040 200 {}
N 940 400 1040 400 {}
N 1160 420 1200 420 {lab=Q}
N 1200 320 1200 420 {lab=Q}
N 1000 320 1200 320 {lab=Q}
N 1000 240 1000 320 {lab=Q}
N 1000 240 1040 240 {lab=Q}
N 1160 220 1220 220 {lab=QB}
N 1220 220 1220 340 {lab=QB}
N 1020 340 1220 340 {lab=QB}
N 1020 340 1020 440 {lab=QB}
N 1020 440 1040 440 {lab=QB}
N 1200 420 1280 420 {lab=Q}
N 1220 220 1280 220 {lab=QB}
N -380 -20 -280 -20 {lab=VDD}
N -280 -20 280 -20 {lab=VDD}
N -680 680 -580 680 {lab=VSS}
N -580 680 -380 680 {lab=VSS}
N -380 680 -200 680 {lab=VSS}
N -200 680 200 680 {lab=VSS}
N 200 680 380 680 {lab=VSS}
N 380 680 580 680 {lab=VSS}
C {lab_pin.sym} -340 60 0 0 {name=l1 lab=CLKB}
C {lab_pin.sym} 340 60 0 1 {name=l2 lab=CLKB}
C {lab_pin.sym} -410 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -110 200 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 110 200 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 410 200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -480 260 1 0 {name=l7 lab=DX}
C {lab_pin.sym} 520 280 1 0 {name=l8 lab=DY}
C {lab_pin.sym} -180 420 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -200 470 0 0 {name=l11 lab=OX}
C {lab_pin.sym} 200 470 0 1 {name=l12 lab=OY}
C {lab_pin.sym} -640 560 0 0 {name=l13 lab=CLKR}
C {lab_pin.sym} 640 560 0 1 {name=l14 lab=CLKR}
C {lab_pin.sym} -440 560 0 0 {name=l15 lab=CLKB}
C {lab_pin.sym} 440 560 0 1 {name=l16 lab=CLKB}
C {lab_pin.sym} -490 -200 0 0 {name=l17 lab=INP}
C {lab_pin.sym} -330 -200 0 1 {name=l18 lab=CLKB}
C {lab_pin.sym} -410 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -190 -200 0 0 {name=l20 lab=REFP}
C {lab_pin.sym} -30 -200 0 1 {name=l21 lab=CLKB}
C {lab_pin.sym} -110 -200 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 110 -200 0 0 {name=l23 lab=REFN}
C {lab_pin.sym} 270 -200 0 1 {name=l24 lab=CLKB}
C {lab_pin.sym} 190 -200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 410 -200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 570 -200 0 1 {name=l27 lab=CLKB}
C {lab_pin.sym} 490 -200 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 840 200 0 0 {name=l29 lab=OX}
C {lab_pin.sym} 840 400 0 0 {name=l30 lab=OY}
