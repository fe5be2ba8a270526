v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* flashclock.sch    shared comparator clocks of the flash
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tails, dummies and output resets} -100 -250 0 0 0.4 0.4 {}
T {DX and DY resets, released after the tail nodes settle} 600 -250 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -160 -80 0 0 {name=p_latch lab=LATCH}
C {opin.sym} 400 -160 3 0 {name=p_clkb lab=CLKB}
C {opin.sym} 1200 -100 0 0 {name=p_clkr lab=CLKR}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 -100 0 0 {name=X1 VDD=VDD VSS=VSS prefix=sg13g2_}
T {with X2, 15 comparators, about 1.5 pF while the dummies conduct} -60 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 60 0 0 {name=X2 VDD=VDD VSS=VSS prefix=sg13g2_}
T {as X1} -60 110 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 250 -70 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
T {wiring along the column} 270 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -100 0 0 {name=X3 VDD=VDD VSS=VSS prefix=sg13g2_}
T {minimum, sets the hold after CLKB falls} 640 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 -100 0 0 {name=X4 VDD=VDD VSS=VSS prefix=sg13g2_}
T {30 reset gates and the wire} 940 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1150 -70 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
T {as Cw1} 1170 -50 0 0 0.2 0.2 {layer=4}
N -100 -100 -40 -100 {lab=LATCH}
N -100 -100 -100 -80 {lab=LATCH}
N -100 -80 -100 60 {lab=LATCH}
N -100 60 -40 60 {lab=LATCH}
N -160 -80 -100 -80 {lab=LATCH}
N 40 -100 120 -100 {lab=CLKB}
N 120 -100 120 60 {lab=CLKB}
N 40 60 120 60 {lab=CLKB}
N 120 -100 250 -100 {lab=CLKB}
N 250 -100 400 -100 {lab=CLKB}
N 400 -100 660 -100 {lab=CLKB}
N 250 -40 250 -20 {lab=VSS}
N 740 -100 960 -100 {lab=CLKM}
N 400 -160 400 -100 {lab=CLKB}
N 1150 -40 1150 -20 {lab=VSS}
N 1040 -100 1150 -100 {lab=CLKR}
N 1150 -100 1200 -100 {lab=CLKR}
C {lab_pin.sym} 250 -20 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 1150 -20 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 900 -100 1 0 {name=l3 lab=CLKM}
