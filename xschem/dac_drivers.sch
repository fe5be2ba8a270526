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
T {dac_drivers} -600 -640 0 0 0.5 0.5 {}
T {Top plates take VCMI in PH2 and the summing node at PH1D.} -600 -560 0 0 0.2 0.2 {}
T {Bottom plates precharge half to VREFP and half to VREFN in PH2,} -600 -540 0 0 0.2 0.2 {}
T {take the code at PH1D and hold in between.} -600 -520 0 0 0.2 0.2 {}
T {Phase inverters} -300 -460 0 0 0.3 0.3 {}
T {Shared by the four bits, unit drive} -100 -400 0 0 0.2 0.2 {}
T {into four cell inputs each} -100 -380 0 0 0.2 0.2 {}
T {Bit 0: 1 half units per side and group} -600 20 0 0 0.3 0.3 {}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 640 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 660 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 680 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 700 0 0 0.2 0.2 {}
T {Bit 1: 2 half units per side and group} -600 820 0 0 0.3 0.3 {}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 1440 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 1460 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 1480 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 1500 0 0 0.2 0.2 {}
T {Bit 2: 4 half units per side and group} -600 1620 0 0 0.3 0.3 {}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 2240 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 2260 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 2280 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 2300 0 0 0.2 0.2 {}
T {Bit 3: 8 half units per side and group} -600 2420 0 0 0.3 0.3 {}
T {Unit drive: 0.22 ns edges (20 to 80 %) into the 8 um MSB switch at ss, -40 C.} -560 3040 0 0 0.2 0.2 {}
T {A switch that precharges a plate stays on while the bit leaves that plate in place.} -560 3060 0 0 0.2 0.2 {}
T {Each first-stage gate reads the bit, its phase and the other switch of its plate} -560 3080 0 0 0.2 0.2 {}
T {through an inverter, so no order of bit and phase edges joins VREFP to VREFN.} -560 3100 0 0 0.2 0.2 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -300 350 0 0 {name=p3 lab=B0}
C {ipin.sym} -300 1150 0 0 {name=p4 lab=B1}
C {ipin.sym} -300 1950 0 0 {name=p5 lab=B2}
C {ipin.sym} -300 2750 0 0 {name=p6 lab=B3}
C {ipin.sym} -300 -300 0 0 {name=p7 lab=PH2}
C {ipin.sym} -300 -380 0 0 {name=p8 lab=PH1D}
C {opin.sym} 140 120 0 0 {name=p9 lab=gpa_p0}
C {opin.sym} 610 420 0 0 {name=p10 lab=gpb_p0}
C {opin.sym} 610 120 0 0 {name=p11 lab=gna_p0}
C {opin.sym} 140 420 0 0 {name=p12 lab=gnb_p0}
C {opin.sym} 300 420 0 0 {name=p13 lab=gpa_n0}
C {opin.sym} 840 200 0 0 {name=p14 lab=gpb_n0}
C {opin.sym} 840 500 0 0 {name=p15 lab=gna_n0}
C {opin.sym} 300 120 0 0 {name=p16 lab=gnb_n0}
C {opin.sym} 140 920 0 0 {name=p17 lab=gpa_p1}
C {opin.sym} 610 1220 0 0 {name=p18 lab=gpb_p1}
C {opin.sym} 610 920 0 0 {name=p19 lab=gna_p1}
C {opin.sym} 140 1220 0 0 {name=p20 lab=gnb_p1}
C {opin.sym} 300 1220 0 0 {name=p21 lab=gpa_n1}
C {opin.sym} 840 1000 0 0 {name=p22 lab=gpb_n1}
C {opin.sym} 840 1300 0 0 {name=p23 lab=gna_n1}
C {opin.sym} 300 920 0 0 {name=p24 lab=gnb_n1}
C {opin.sym} 140 1720 0 0 {name=p25 lab=gpa_p2}
C {opin.sym} 610 2020 0 0 {name=p26 lab=gpb_p2}
C {opin.sym} 610 1720 0 0 {name=p27 lab=gna_p2}
C {opin.sym} 140 2020 0 0 {name=p28 lab=gnb_p2}
C {opin.sym} 300 2020 0 0 {name=p29 lab=gpa_n2}
C {opin.sym} 840 1800 0 0 {name=p30 lab=gpb_n2}
C {opin.sym} 840 2100 0 0 {name=p31 lab=gna_n2}
C {opin.sym} 300 1720 0 0 {name=p32 lab=gnb_n2}
C {opin.sym} 140 2520 0 0 {name=p33 lab=gpa_p3}
C {opin.sym} 610 2820 0 0 {name=p34 lab=gpb_p3}
C {opin.sym} 610 2520 0 0 {name=p35 lab=gna_p3}
C {opin.sym} 140 2820 0 0 {name=p36 lab=gnb_p3}
C {opin.sym} 300 2820 0 0 {name=p37 lab=gpa_n3}
C {opin.sym} 840 2600 0 0 {name=p38 lab=gpb_n3}
C {opin.sym} 840 2900 0 0 {name=p39 lab=gna_n3}
C {opin.sym} 300 2520 0 0 {name=p40 lab=gnb_n3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -380 0 0 {name=xph1d_b VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -300 0 0 {name=xph2_b VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 200 0 0 {name=xgpa_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 200 0 0 {name=xgnb_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 480 200 0 0 {name=xgna_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 200 0 0 {name=xgpb_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 500 0 0 {name=xgnb_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 500 0 0 {name=xgpa_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 480 500 0 0 {name=xgpb_p0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 500 0 0 {name=xgna_n0 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1000 0 0 {name=xgpa_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 1000 0 0 {name=xgnb_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 480 1000 0 0 {name=xgna_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 1000 0 0 {name=xgpb_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 1300 0 0 {name=xgnb_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 1300 0 0 {name=xgpa_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 480 1300 0 0 {name=xgpb_p1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 1300 0 0 {name=xgna_n1 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1800 0 0 {name=xgpa_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 1800 0 0 {name=xgnb_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 480 1800 0 0 {name=xgna_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 1800 0 0 {name=xgpb_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2100 0 0 {name=xgnb_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 2100 0 0 {name=xgpa_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 480 2100 0 0 {name=xgpb_p2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 2100 0 0 {name=xgna_n2 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2600 0 0 {name=xgpa_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 2600 0 0 {name=xgnb_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 480 2600 0 0 {name=xgna_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 2600 0 0 {name=xgpb_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2900 0 0 {name=xgnb_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 2900 0 0 {name=xgpa_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 480 2900 0 0 {name=xgpb_p3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 2900 0 0 {name=xgna_n3 VDD=VDDD VSS=VSSD prefix=sg13g2_ }
N -240 -380 -300 -380 {lab=PH1D}
N -160 -380 -120 -380 {lab=ph1d_b}
N -240 -300 -300 -300 {lab=PH2}
N -160 -300 -120 -300 {lab=ph2_b}
N -80 160 -100 160 {lab=PH2}
N 140 200 140 120 {lab=gpa_p0}
N 320 200 320 160 {lab=gnb_n0}
N 320 160 420 160 {lab=gnb_n0}
N 300 200 300 120 {lab=gnb_n0}
N 420 200 400 200 {lab=B0}
N 420 240 400 240 {lab=ph1d_b}
N 610 200 610 120 {lab=gna_p0}
N 800 200 800 300 {lab=gpb_n0}
N 800 300 -120 300 {lab=gpb_n0}
N -120 300 -120 240 {lab=gpb_n0}
N -120 240 -80 240 {lab=gpb_n0}
N -80 460 -100 460 {lab=ph2_b}
N 140 500 140 420 {lab=gnb_p0}
N 320 500 320 540 {lab=gpa_n0}
N 320 540 420 540 {lab=gpa_n0}
N 300 500 300 420 {lab=gpa_n0}
N 420 460 400 460 {lab=PH1D}
N 420 500 400 500 {lab=B0}
N 610 500 610 420 {lab=gpb_p0}
N 800 500 800 600 {lab=gna_n0}
N 800 600 -120 600 {lab=gna_n0}
N -120 600 -120 540 {lab=gna_n0}
N -120 540 -80 540 {lab=gna_n0}
N -80 200 -200 200 {lab=B0}
N -200 500 -80 500 {lab=B0}
N -300 350 -200 350 {lab=B0}
N -80 960 -100 960 {lab=PH2}
N 140 1000 140 920 {lab=gpa_p1}
N 320 1000 320 960 {lab=gnb_n1}
N 320 960 420 960 {lab=gnb_n1}
N 300 1000 300 920 {lab=gnb_n1}
N 420 1000 400 1000 {lab=B1}
N 420 1040 400 1040 {lab=ph1d_b}
N 610 1000 610 920 {lab=gna_p1}
N 800 1000 800 1100 {lab=gpb_n1}
N 800 1100 -120 1100 {lab=gpb_n1}
N -120 1100 -120 1040 {lab=gpb_n1}
N -120 1040 -80 1040 {lab=gpb_n1}
N -80 1260 -100 1260 {lab=ph2_b}
N 140 1300 140 1220 {lab=gnb_p1}
N 320 1300 320 1340 {lab=gpa_n1}
N 320 1340 420 1340 {lab=gpa_n1}
N 300 1300 300 1220 {lab=gpa_n1}
N 420 1260 400 1260 {lab=PH1D}
N 420 1300 400 1300 {lab=B1}
N 610 1300 610 1220 {lab=gpb_p1}
N 800 1300 800 1400 {lab=gna_n1}
N 800 1400 -120 1400 {lab=gna_n1}
N -120 1400 -120 1340 {lab=gna_n1}
N -120 1340 -80 1340 {lab=gna_n1}
N -80 1000 -200 1000 {lab=B1}
N -200 1300 -80 1300 {lab=B1}
N -300 1150 -200 1150 {lab=B1}
N -80 1760 -100 1760 {lab=PH2}
N 140 1800 140 1720 {lab=gpa_p2}
N 320 1800 320 1760 {lab=gnb_n2}
N 320 1760 420 1760 {lab=gnb_n2}
N 300 1800 300 1720 {lab=gnb_n2}
N 420 1800 400 1800 {lab=B2}
N 420 1840 400 1840 {lab=ph1d_b}
N 610 1800 610 1720 {lab=gna_p2}
N 800 1800 800 1900 {lab=gpb_n2}
N 800 1900 -120 1900 {lab=gpb_n2}
N -120 1900 -120 1840 {lab=gpb_n2}
N -120 1840 -80 1840 {lab=gpb_n2}
N -80 2060 -100 2060 {lab=ph2_b}
N 140 2100 140 2020 {lab=gnb_p2}
N 320 2100 320 2140 {lab=gpa_n2}
N 320 2140 420 2140 {lab=gpa_n2}
N 300 2100 300 2020 {lab=gpa_n2}
N 420 2060 400 2060 {lab=PH1D}
N 420 2100 400 2100 {lab=B2}
N 610 2100 610 2020 {lab=gpb_p2}
N 800 2100 800 2200 {lab=gna_n2}
N 800 2200 -120 2200 {lab=gna_n2}
N -120 2200 -120 2140 {lab=gna_n2}
N -120 2140 -80 2140 {lab=gna_n2}
N -80 1800 -200 1800 {lab=B2}
N -200 2100 -80 2100 {lab=B2}
N -300 1950 -200 1950 {lab=B2}
N -80 2560 -100 2560 {lab=PH2}
N 140 2600 140 2520 {lab=gpa_p3}
N 320 2600 320 2560 {lab=gnb_n3}
N 320 2560 420 2560 {lab=gnb_n3}
N 300 2600 300 2520 {lab=gnb_n3}
N 420 2600 400 2600 {lab=B3}
N 420 2640 400 2640 {lab=ph1d_b}
N 610 2600 610 2520 {lab=gna_p3}
N 800 2600 800 2700 {lab=gpb_n3}
N 800 2700 -120 2700 {lab=gpb_n3}
N -120 2700 -120 2640 {lab=gpb_n3}
N -120 2640 -80 2640 {lab=gpb_n3}
N -80 2860 -100 2860 {lab=ph2_b}
N 140 2900 140 2820 {lab=gnb_p3}
N 320 2900 320 2940 {lab=gpa_n3}
N 320 2940 420 2940 {lab=gpa_n3}
N 300 2900 300 2820 {lab=gpa_n3}
N 420 2860 400 2860 {lab=PH1D}
N 420 2900 400 2900 {lab=B3}
N 610 2900 610 2820 {lab=gpb_p3}
N 800 2900 800 3000 {lab=gna_n3}
N 800 3000 -120 3000 {lab=gna_n3}
N -120 3000 -120 2940 {lab=gna_n3}
N -120 2940 -80 2940 {lab=gna_n3}
N -80 2600 -200 2600 {lab=B3}
N -200 2900 -80 2900 {lab=B3}
N -300 2750 -200 2750 {lab=B3}
N 80 200 140 200 {lab=gpa_p0}
N 140 200 200 200 {lab=gpa_p0}
N 280 200 300 200 {lab=gnb_n0}
N 300 200 320 200 {lab=gnb_n0}
N 540 200 610 200 {lab=gna_p0}
N 610 200 680 200 {lab=gna_p0}
N 760 200 800 200 {lab=gpb_n0}
N 800 200 840 200 {lab=gpb_n0}
N 80 500 140 500 {lab=gnb_p0}
N 140 500 200 500 {lab=gnb_p0}
N 280 500 300 500 {lab=gpa_n0}
N 300 500 320 500 {lab=gpa_n0}
N 540 500 610 500 {lab=gpb_p0}
N 610 500 680 500 {lab=gpb_p0}
N 760 500 800 500 {lab=gna_n0}
N 800 500 840 500 {lab=gna_n0}
N -200 200 -200 350 {lab=B0}
N -200 350 -200 500 {lab=B0}
N 80 1000 140 1000 {lab=gpa_p1}
N 140 1000 200 1000 {lab=gpa_p1}
N 280 1000 300 1000 {lab=gnb_n1}
N 300 1000 320 1000 {lab=gnb_n1}
N 540 1000 610 1000 {lab=gna_p1}
N 610 1000 680 1000 {lab=gna_p1}
N 760 1000 800 1000 {lab=gpb_n1}
N 800 1000 840 1000 {lab=gpb_n1}
N 80 1300 140 1300 {lab=gnb_p1}
N 140 1300 200 1300 {lab=gnb_p1}
N 280 1300 300 1300 {lab=gpa_n1}
N 300 1300 320 1300 {lab=gpa_n1}
N 540 1300 610 1300 {lab=gpb_p1}
N 610 1300 680 1300 {lab=gpb_p1}
N 760 1300 800 1300 {lab=gna_n1}
N 800 1300 840 1300 {lab=gna_n1}
N -200 1000 -200 1150 {lab=B1}
N -200 1150 -200 1300 {lab=B1}
N 80 1800 140 1800 {lab=gpa_p2}
N 140 1800 200 1800 {lab=gpa_p2}
N 280 1800 300 1800 {lab=gnb_n2}
N 300 1800 320 1800 {lab=gnb_n2}
N 540 1800 610 1800 {lab=gna_p2}
N 610 1800 680 1800 {lab=gna_p2}
N 760 1800 800 1800 {lab=gpb_n2}
N 800 1800 840 1800 {lab=gpb_n2}
N 80 2100 140 2100 {lab=gnb_p2}
N 140 2100 200 2100 {lab=gnb_p2}
N 280 2100 300 2100 {lab=gpa_n2}
N 300 2100 320 2100 {lab=gpa_n2}
N 540 2100 610 2100 {lab=gpb_p2}
N 610 2100 680 2100 {lab=gpb_p2}
N 760 2100 800 2100 {lab=gna_n2}
N 800 2100 840 2100 {lab=gna_n2}
N -200 1800 -200 1950 {lab=B2}
N -200 1950 -200 2100 {lab=B2}
N 80 2600 140 2600 {lab=gpa_p3}
N 140 2600 200 2600 {lab=gpa_p3}
N 280 2600 300 2600 {lab=gnb_n3}
N 300 2600 320 2600 {lab=gnb_n3}
N 540 2600 610 2600 {lab=gna_p3}
N 610 2600 680 2600 {lab=gna_p3}
N 760 2600 800 2600 {lab=gpb_n3}
N 800 2600 840 2600 {lab=gpb_n3}
N 80 2900 140 2900 {lab=gnb_p3}
N 140 2900 200 2900 {lab=gnb_p3}
N 280 2900 300 2900 {lab=gpa_n3}
N 300 2900 320 2900 {lab=gpa_n3}
N 540 2900 610 2900 {lab=gpb_p3}
N 610 2900 680 2900 {lab=gpb_p3}
N 760 2900 800 2900 {lab=gna_n3}
N 800 2900 840 2900 {lab=gna_n3}
N -200 2600 -200 2750 {lab=B3}
N -200 2750 -200 2900 {lab=B3}
C {lab_pin.sym} -120 -380 0 1 {name=l1 lab=ph1d_b}
C {lab_pin.sym} -120 -300 0 1 {name=l2 lab=ph2_b}
C {lab_pin.sym} -100 160 0 0 {name=l3 lab=PH2}
C {lab_pin.sym} 400 200 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 400 240 0 0 {name=l5 lab=ph1d_b}
C {lab_pin.sym} -100 460 0 0 {name=l6 lab=ph2_b}
C {lab_pin.sym} 400 460 0 0 {name=l7 lab=PH1D}
C {lab_pin.sym} 400 500 0 0 {name=l8 lab=B0}
C {lab_pin.sym} -100 960 0 0 {name=l9 lab=PH2}
C {lab_pin.sym} 400 1000 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 400 1040 0 0 {name=l11 lab=ph1d_b}
C {lab_pin.sym} -100 1260 0 0 {name=l12 lab=ph2_b}
C {lab_pin.sym} 400 1260 0 0 {name=l13 lab=PH1D}
C {lab_pin.sym} 400 1300 0 0 {name=l14 lab=B1}
C {lab_pin.sym} -100 1760 0 0 {name=l15 lab=PH2}
C {lab_pin.sym} 400 1800 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 400 1840 0 0 {name=l17 lab=ph1d_b}
C {lab_pin.sym} -100 2060 0 0 {name=l18 lab=ph2_b}
C {lab_pin.sym} 400 2060 0 0 {name=l19 lab=PH1D}
C {lab_pin.sym} 400 2100 0 0 {name=l20 lab=B2}
C {lab_pin.sym} -100 2560 0 0 {name=l21 lab=PH2}
C {lab_pin.sym} 400 2600 0 0 {name=l22 lab=B3}
C {lab_pin.sym} 400 2640 0 0 {name=l23 lab=ph1d_b}
C {lab_pin.sym} -100 2860 0 0 {name=l24 lab=ph2_b}
C {lab_pin.sym} 400 2860 0 0 {name=l25 lab=PH1D}
C {lab_pin.sym} 400 2900 0 0 {name=l26 lab=B3}
