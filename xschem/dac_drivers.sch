v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* dac_drivers.sch    switch drivers of the feedback DAC
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=B0}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=B1}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=B2}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=B3}
C {ipin.sym} -900 -220 0 0 {name=p7 lab=PH2}
C {ipin.sym} -900 -190 0 0 {name=p8 lab=PH1D}
C {opin.sym} -900 -160 0 0 {name=p9 lab=gpa_p0}
C {opin.sym} -900 -130 0 0 {name=p10 lab=gpb_p0}
C {opin.sym} -900 -100 0 0 {name=p11 lab=gna_p0}
C {opin.sym} -900 -70 0 0 {name=p12 lab=gnb_p0}
C {opin.sym} -900 -40 0 0 {name=p13 lab=gpa_n0}
C {opin.sym} -900 -10 0 0 {name=p14 lab=gpb_n0}
C {opin.sym} -900 20 0 0 {name=p15 lab=gna_n0}
C {opin.sym} -900 50 0 0 {name=p16 lab=gnb_n0}
C {opin.sym} -900 80 0 0 {name=p17 lab=gpa_p1}
C {opin.sym} -900 110 0 0 {name=p18 lab=gpb_p1}
C {opin.sym} -900 140 0 0 {name=p19 lab=gna_p1}
C {opin.sym} -900 170 0 0 {name=p20 lab=gnb_p1}
C {opin.sym} -900 200 0 0 {name=p21 lab=gpa_n1}
C {opin.sym} -900 230 0 0 {name=p22 lab=gpb_n1}
C {opin.sym} -900 260 0 0 {name=p23 lab=gna_n1}
C {opin.sym} -900 290 0 0 {name=p24 lab=gnb_n1}
C {opin.sym} -900 320 0 0 {name=p25 lab=gpa_p2}
C {opin.sym} -900 350 0 0 {name=p26 lab=gpb_p2}
C {opin.sym} -900 380 0 0 {name=p27 lab=gna_p2}
C {opin.sym} -900 410 0 0 {name=p28 lab=gnb_p2}
C {opin.sym} -900 440 0 0 {name=p29 lab=gpa_n2}
C {opin.sym} -900 470 0 0 {name=p30 lab=gpb_n2}
C {opin.sym} -900 500 0 0 {name=p31 lab=gna_n2}
C {opin.sym} -900 530 0 0 {name=p32 lab=gnb_n2}
C {opin.sym} -900 560 0 0 {name=p33 lab=gpa_p3}
C {opin.sym} -900 590 0 0 {name=p34 lab=gpb_p3}
C {opin.sym} -900 620 0 0 {name=p35 lab=gna_p3}
C {opin.sym} -900 650 0 0 {name=p36 lab=gnb_p3}
C {opin.sym} -900 680 0 0 {name=p37 lab=gpa_n3}
C {opin.sym} -900 710 0 0 {name=p38 lab=gpb_n3}
C {opin.sym} -900 740 0 0 {name=p39 lab=gna_n3}
C {opin.sym} -900 770 0 0 {name=p40 lab=gnb_n3}
T {dac_drivers} -600 -520 0 0 0.5 0.5 {}
T {Top plates take VCMI in PH2 and the summing node at PH1D.} -600 40 0 0 0.2 0.2 {}
T {Bottom plates precharge half to VREFP and half to VREFN in PH2,} -600 70 0 0 0.2 0.2 {}
T {take the code at PH1D and hold in between.} -600 100 0 0 0.2 0.2 {}
T {Phase inverters} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -400 0 0 {name=xph1d_b VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 -400 0 0 {name=l1 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} -260 -400 0 1 {name=l2 sig_type=std_logic lab=ph1d_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -300 0 0 {name=xph2_b VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 -300 0 0 {name=l3 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -260 -300 0 1 {name=l4 sig_type=std_logic lab=ph2_b}
T {Shared by the four bits, unit drive} -420 -240 0 0 0.2 0.2 {}
T {into four cell inputs each} -420 -220 0 0 0.2 0.2 {}
T {Bit 0: 1 half units per side and group} -600 140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -300 240 0 0 {name=xgpa_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -380 200 0 0 {name=l25 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -380 240 0 0 {name=l26 sig_type=std_logic lab=B0}
C {lab_pin.sym} -380 280 0 0 {name=l27 sig_type=std_logic lab=gpb_n0}
C {lab_pin.sym} -220 240 0 1 {name=l28 sig_type=std_logic lab=gpa_p0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 380 0 0 {name=xgnb_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 380 0 0 {name=l29 sig_type=std_logic lab=gpa_p0}
C {lab_pin.sym} -260 380 0 1 {name=l30 sig_type=std_logic lab=gnb_n0}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -300 520 0 0 {name=xgna_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -360 480 0 0 {name=l31 sig_type=std_logic lab=gnb_n0}
C {lab_pin.sym} -360 520 0 0 {name=l32 sig_type=std_logic lab=B0}
C {lab_pin.sym} -360 560 0 0 {name=l33 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} -240 520 0 1 {name=l34 sig_type=std_logic lab=gna_p0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 660 0 0 {name=xgpb_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 660 0 0 {name=l35 sig_type=std_logic lab=gna_p0}
C {lab_pin.sym} -260 660 0 1 {name=l36 sig_type=std_logic lab=gpb_n0}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 100 240 0 0 {name=xgnb_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 20 200 0 0 {name=l37 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 20 240 0 0 {name=l38 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 280 0 0 {name=l39 sig_type=std_logic lab=gna_n0}
C {lab_pin.sym} 180 240 0 1 {name=l40 sig_type=std_logic lab=gnb_p0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 380 0 0 {name=xgpa_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 380 0 0 {name=l41 sig_type=std_logic lab=gnb_p0}
C {lab_pin.sym} 140 380 0 1 {name=l42 sig_type=std_logic lab=gpa_n0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 520 0 0 {name=xgpb_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 40 480 0 0 {name=l43 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 40 520 0 0 {name=l44 sig_type=std_logic lab=B0}
C {lab_pin.sym} 40 560 0 0 {name=l45 sig_type=std_logic lab=gpa_n0}
C {lab_pin.sym} 160 520 0 1 {name=l46 sig_type=std_logic lab=gpb_p0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 660 0 0 {name=xgna_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 660 0 0 {name=l47 sig_type=std_logic lab=gpb_p0}
C {lab_pin.sym} 140 660 0 1 {name=l48 sig_type=std_logic lab=gna_n0}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 740 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 760 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 780 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 800 0 0 0.2 0.2 {}
T {Bit 1: 2 half units per side and group} -600 840 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -300 940 0 0 {name=xgpa_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -380 900 0 0 {name=l89 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -380 940 0 0 {name=l90 sig_type=std_logic lab=B1}
C {lab_pin.sym} -380 980 0 0 {name=l91 sig_type=std_logic lab=gpb_n1}
C {lab_pin.sym} -220 940 0 1 {name=l92 sig_type=std_logic lab=gpa_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1080 0 0 {name=xgnb_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 1080 0 0 {name=l93 sig_type=std_logic lab=gpa_p1}
C {lab_pin.sym} -260 1080 0 1 {name=l94 sig_type=std_logic lab=gnb_n1}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -300 1220 0 0 {name=xgna_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -360 1180 0 0 {name=l95 sig_type=std_logic lab=gnb_n1}
C {lab_pin.sym} -360 1220 0 0 {name=l96 sig_type=std_logic lab=B1}
C {lab_pin.sym} -360 1260 0 0 {name=l97 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} -240 1220 0 1 {name=l98 sig_type=std_logic lab=gna_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1360 0 0 {name=xgpb_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 1360 0 0 {name=l99 sig_type=std_logic lab=gna_p1}
C {lab_pin.sym} -260 1360 0 1 {name=l100 sig_type=std_logic lab=gpb_n1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 100 940 0 0 {name=xgnb_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 20 900 0 0 {name=l101 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 20 940 0 0 {name=l102 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 980 0 0 {name=l103 sig_type=std_logic lab=gna_n1}
C {lab_pin.sym} 180 940 0 1 {name=l104 sig_type=std_logic lab=gnb_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1080 0 0 {name=xgpa_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 1080 0 0 {name=l105 sig_type=std_logic lab=gnb_p1}
C {lab_pin.sym} 140 1080 0 1 {name=l106 sig_type=std_logic lab=gpa_n1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 1220 0 0 {name=xgpb_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 40 1180 0 0 {name=l107 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 40 1220 0 0 {name=l108 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 1260 0 0 {name=l109 sig_type=std_logic lab=gpa_n1}
C {lab_pin.sym} 160 1220 0 1 {name=l110 sig_type=std_logic lab=gpb_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1360 0 0 {name=xgna_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 1360 0 0 {name=l111 sig_type=std_logic lab=gpb_p1}
C {lab_pin.sym} 140 1360 0 1 {name=l112 sig_type=std_logic lab=gna_n1}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 1440 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 1460 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 1480 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 1500 0 0 0.2 0.2 {}
T {Bit 2: 4 half units per side and group} -600 1540 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -300 1640 0 0 {name=xgpa_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -380 1600 0 0 {name=l161 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -380 1640 0 0 {name=l162 sig_type=std_logic lab=B2}
C {lab_pin.sym} -380 1680 0 0 {name=l163 sig_type=std_logic lab=gpb_n2}
C {lab_pin.sym} -220 1640 0 1 {name=l164 sig_type=std_logic lab=gpa_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1780 0 0 {name=xgnb_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 1780 0 0 {name=l165 sig_type=std_logic lab=gpa_p2}
C {lab_pin.sym} -260 1780 0 1 {name=l166 sig_type=std_logic lab=gnb_n2}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -300 1920 0 0 {name=xgna_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -360 1880 0 0 {name=l167 sig_type=std_logic lab=gnb_n2}
C {lab_pin.sym} -360 1920 0 0 {name=l168 sig_type=std_logic lab=B2}
C {lab_pin.sym} -360 1960 0 0 {name=l169 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} -240 1920 0 1 {name=l170 sig_type=std_logic lab=gna_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 2060 0 0 {name=xgpb_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 2060 0 0 {name=l171 sig_type=std_logic lab=gna_p2}
C {lab_pin.sym} -260 2060 0 1 {name=l172 sig_type=std_logic lab=gpb_n2}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 100 1640 0 0 {name=xgnb_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 20 1600 0 0 {name=l173 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 20 1640 0 0 {name=l174 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 1680 0 0 {name=l175 sig_type=std_logic lab=gna_n2}
C {lab_pin.sym} 180 1640 0 1 {name=l176 sig_type=std_logic lab=gnb_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1780 0 0 {name=xgpa_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 1780 0 0 {name=l177 sig_type=std_logic lab=gnb_p2}
C {lab_pin.sym} 140 1780 0 1 {name=l178 sig_type=std_logic lab=gpa_n2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 1920 0 0 {name=xgpb_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 40 1880 0 0 {name=l179 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 40 1920 0 0 {name=l180 sig_type=std_logic lab=B2}
C {lab_pin.sym} 40 1960 0 0 {name=l181 sig_type=std_logic lab=gpa_n2}
C {lab_pin.sym} 160 1920 0 1 {name=l182 sig_type=std_logic lab=gpb_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 2060 0 0 {name=xgna_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 2060 0 0 {name=l183 sig_type=std_logic lab=gpb_p2}
C {lab_pin.sym} 140 2060 0 1 {name=l184 sig_type=std_logic lab=gna_n2}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 2140 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 2160 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 2180 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 2200 0 0 0.2 0.2 {}
T {Bit 3: 8 half units per side and group} -600 2240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -300 2340 0 0 {name=xgpa_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -380 2300 0 0 {name=l249 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -380 2340 0 0 {name=l250 sig_type=std_logic lab=B3}
C {lab_pin.sym} -380 2380 0 0 {name=l251 sig_type=std_logic lab=gpb_n3}
C {lab_pin.sym} -220 2340 0 1 {name=l252 sig_type=std_logic lab=gpa_p3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 2480 0 0 {name=xgnb_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 2480 0 0 {name=l253 sig_type=std_logic lab=gpa_p3}
C {lab_pin.sym} -260 2480 0 1 {name=l254 sig_type=std_logic lab=gnb_n3}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -300 2620 0 0 {name=xgna_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -360 2580 0 0 {name=l255 sig_type=std_logic lab=gnb_n3}
C {lab_pin.sym} -360 2620 0 0 {name=l256 sig_type=std_logic lab=B3}
C {lab_pin.sym} -360 2660 0 0 {name=l257 sig_type=std_logic lab=ph1d_b}
C {lab_pin.sym} -240 2620 0 1 {name=l258 sig_type=std_logic lab=gna_p3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 2760 0 0 {name=xgpb_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} -340 2760 0 0 {name=l259 sig_type=std_logic lab=gna_p3}
C {lab_pin.sym} -260 2760 0 1 {name=l260 sig_type=std_logic lab=gpb_n3}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 100 2340 0 0 {name=xgnb_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 20 2300 0 0 {name=l261 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 20 2340 0 0 {name=l262 sig_type=std_logic lab=B3}
C {lab_pin.sym} 20 2380 0 0 {name=l263 sig_type=std_logic lab=gna_n3}
C {lab_pin.sym} 180 2340 0 1 {name=l264 sig_type=std_logic lab=gnb_p3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 2480 0 0 {name=xgpa_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 2480 0 0 {name=l265 sig_type=std_logic lab=gnb_p3}
C {lab_pin.sym} 140 2480 0 1 {name=l266 sig_type=std_logic lab=gpa_n3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 2620 0 0 {name=xgpb_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 40 2580 0 0 {name=l267 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 40 2620 0 0 {name=l268 sig_type=std_logic lab=B3}
C {lab_pin.sym} 40 2660 0 0 {name=l269 sig_type=std_logic lab=gpa_n3}
C {lab_pin.sym} 160 2620 0 1 {name=l270 sig_type=std_logic lab=gpb_p3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 2760 0 0 {name=xgna_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {lab_pin.sym} 60 2760 0 0 {name=l271 sig_type=std_logic lab=gpb_p3}
C {lab_pin.sym} 140 2760 0 1 {name=l272 sig_type=std_logic lab=gna_n3}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 2840 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 2860 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 2880 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 2900 0 0 0.2 0.2 {}
