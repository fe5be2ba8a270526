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
C {iopin.sym} -750 -400 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -750 -380 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -900 -360 0 0 {name=p_latch lab=LATCH}
C {opin.sym} -750 -340 0 0 {name=p_clkb lab=CLKB}
C {opin.sym} -750 -320 0 0 {name=p_clkr lab=CLKR}
T {Tails, dummies and output resets} -100 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 -100 0 0 {name=X1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 40 -100 0 1 {name=l2 sig_type=std_logic lab=CLKB}
T {with X2, 15 comparators, about 1.5 pF while the dummies conduct} -40 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 100 0 0 {name=X2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=CLKB}
T {as X1} -40 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {wiring along the column} 320 10 0 0 0.2 0.2 {layer=4}
T {DX and DY resets, released after the tail nodes settle} 600 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -100 0 0 {name=X3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 -100 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 740 -100 0 1 {name=l8 sig_type=std_logic lab=CLKM}
T {minimum, sets the hold after CLKB falls} 660 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 -100 0 0 {name=X4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -100 0 0 {name=l9 sig_type=std_logic lab=CLKM}
C {lab_pin.sym} 1040 -100 0 1 {name=l10 sig_type=std_logic lab=CLKR}
T {30 reset gates and the wire} 960 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 1300 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as Cw1} 1320 10 0 0 0.2 0.2 {layer=4}
