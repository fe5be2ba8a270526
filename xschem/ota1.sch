v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ota1.sch    first-integrator OTA, two-stage Miller with SC CMFB
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ota1   integrator 1, integrates in phase 1} 0 -260 0 0 0.6 0.6 {}
T {bias} 40 -120 0 0 0.4 0.4 {}
T {first stage, folded cascode} 3500 -120 0 0 0.4 0.4 {}
T {second stage} 3100 -120 0 0 0.4 0.4 {}
T {switched-capacitor CMFB} 2660 780 0 0 0.4 0.4 {}
T {CMFB phases from clockgen, at VDDD levels} 2660 830 0 0 0.2 0.2 {}
C {iopin.sym} 60 20 0 0 {name=p0 lab=VDD}
C {iopin.sym} 480 640 0 0 {name=p1 lab=VSS}
C {ipin.sym} 3920 240 0 0 {name=p2 lab=INP}
C {ipin.sym} 4480 240 2 0 {name=p3 lab=INN}
C {opin.sym} 2820 390 2 0 {name=p4 lab=OUTP}
C {opin.sym} 5580 390 0 0 {name=p5 lab=OUTN}
C {ipin.sym} 4020 1030 0 0 {name=p6 lab=VCM}
C {iopin.sym} 40 100 0 0 {name=p7 lab=IB}
C {ipin.sym} 2700 900 0 0 {name=p8 lab=CON1}
C {ipin.sym} 2700 930 0 0 {name=p9 lab=CON2}
C {ipin.sym} 2700 960 0 0 {name=p11 lab=REF1}
C {ipin.sym} 2700 990 0 0 {name=p12 lab=REF2}
C {ipin.sym} 2700 1020 0 0 {name=p10 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB diode, L 1 matches every PMOS mirror} 130 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MBN1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the NMOS reference} 550 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MBN l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS reference, 5 um for a high overdrive in every NMOS mirror} 550 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MBN3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the second-stage reference} 970 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 540 0 0 {name=MBS l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second-stage reference, L 2 like M11} 970 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MBC1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into the cascode bias} 1390 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=MCN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 1 diode lifts the fold nodes to 0.29 V, headroom for M3} 1390 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MCP l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow diode leaves about 0.25 V across M6} 1810 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 540 0 0 {name=MBC2 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA out of the PMOS cascode bias, scaled with MBN} 1810 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPT l=1u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the top sources, 2:1 to M6 for a fast vpt} 2230 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=MPF l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed share of the top-source current, scaled with MBN} 2230 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 540 0 0 {name=MPC l=2u w=10.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB share, sets the common-mode loop gain, scaled with MBN} 2590 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 100 0 0 {name=MT l=1u w=84u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 8.4 times IB} 4210 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 240 0 0 {name=M1P l=0.5u w=152u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion for gm, 76 um2 gate against 1/f noise} 4010 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 240 0 1 {name=M1N l=0.5u w=152u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1P} 4410 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=M6P l=1u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 1 at 0.2 V overdrive, low gm and 1/f noise} 3630 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=M5P l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for headroom at ss 125 C} 3630 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 380 0 0 {name=M4P l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.5 for cascode gain at 0.4 V} 3630 418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=M3P l=2u w=27.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half width, gm of the sink 0.66 of the input pair's} 3630 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 100 0 1 {name=M6N l=1u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M6P} 4790 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 240 0 1 {name=M5N l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M5P} 4790 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 380 0 1 {name=M4N l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4P} 4790 418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 540 0 1 {name=M3N l=2u w=27.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M3P} 4790 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 240 0 1 {name=M10P l=0.2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 keeps o1 light, gm sets the output pole} 2890 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 540 0 1 {name=M11P l=2u w=220u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 2 for output resistance at 0.3 V} 2890 578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 340 0 0 {name=CCP model=cap_cmim w=20.76e-6 l=20.76e-6 m=1 spiceprefix=X}
T {650 fF with gm1 sets GBW} 3170 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 430 0 0 {name=RZP w=1e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero just below the hold-phase crossover} 3170 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 240 0 0 {name=M10N l=0.2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M10P} 5530 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 540 0 0 {name=M11N l=2u w=220u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11P} 5530 578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 340 0 0 {name=CCN model=cap_cmim w=20.76e-6 l=20.76e-6 m=1 spiceprefix=X}
T {as CCP} 5270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5250 430 0 0 {name=RZN w=1e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RZP} 5270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CD model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {keeps vbn quiet for the common-mode loop} 660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 400 0 0 {name=CDS model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {keeps vbs quiet for the common-mode loop} 1080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3380 340 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load on o1p} 3400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5020 340 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load on o1n} 5040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 490 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
T {wire load on fp} 3820 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4600 490 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {wire load on fn} 4620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 1130 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {wire load on cmc} 3720 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1000 0 0 {name=CSP model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
T {100 fF sense capacitor} 2920 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 1000 0 0 {name=CSN model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
T {as CSP} 3120 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 1000 2 0 {name=MRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset ties cmc to the output CM, loop stays closed} 3350 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1000 2 0 {name=MRN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MRP} 3550 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1150 0 0 {name=CAP model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
T {30 fF, 0.3 of the sense capacitor} 4220 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4090 1010 1 0 {name=MVAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 4030 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4090 1250 1 0 {name=MBAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 4030 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 1010 3 1 {name=MOAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 4030 922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 1250 3 1 {name=MCAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 4030 1372 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4720 1150 0 0 {name=CAN model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4610 1010 1 0 {name=MVAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4610 1250 1 0 {name=MBAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4830 1010 3 1 {name=MOAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4830 1250 3 1 {name=MCAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5240 1150 0 0 {name=CBP model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5130 1010 1 0 {name=MVBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5130 1250 1 0 {name=MBBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5350 1010 3 1 {name=MOBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5350 1250 3 1 {name=MCBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5760 1150 0 0 {name=CBN model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5650 1010 1 0 {name=MVBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5650 1250 1 0 {name=MBBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5870 1010 3 1 {name=MOBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5870 1250 3 1 {name=MCBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 20 120 70 {lab=VDD}
N 120 70 120 100 {lab=VDD}
N 80 100 80 130 {lab=IB}
N 80 130 120 130 {lab=IB}
N 40 100 80 100 {lab=IB}
N 540 20 540 70 {lab=VDD}
N 540 70 540 100 {lab=VDD}
N 480 100 500 100 {lab=IB}
N 540 570 540 640 {lab=VSS}
N 540 540 540 570 {lab=VSS}
N 540 130 540 320 {lab=vbn}
N 540 320 540 370 {lab=vbn}
N 540 370 540 510 {lab=vbn}
N 500 510 500 540 {lab=vbn}
N 500 510 540 510 {lab=vbn}
N 540 320 560 320 {lab=vbn}
N 960 20 960 70 {lab=VDD}
N 960 70 960 100 {lab=VDD}
N 900 100 920 100 {lab=IB}
N 960 570 960 640 {lab=VSS}
N 960 540 960 570 {lab=VSS}
N 960 130 960 320 {lab=vbs}
N 960 320 960 370 {lab=vbs}
N 960 370 960 510 {lab=vbs}
N 920 510 920 540 {lab=vbs}
N 920 510 960 510 {lab=vbs}
N 960 320 980 320 {lab=vbs}
N 1380 20 1380 70 {lab=VDD}
N 1380 70 1380 100 {lab=VDD}
N 1320 100 1340 100 {lab=IB}
N 1380 570 1380 640 {lab=VSS}
N 1380 540 1380 570 {lab=VSS}
N 1380 130 1380 320 {lab=vcn}
N 1380 320 1380 510 {lab=vcn}
N 1340 510 1340 540 {lab=vcn}
N 1340 510 1380 510 {lab=vcn}
N 1380 320 1400 320 {lab=vcn}
N 1800 20 1800 70 {lab=VDD}
N 1800 70 1800 100 {lab=VDD}
N 1760 100 1760 130 {lab=vcp}
N 1760 130 1800 130 {lab=vcp}
N 1800 570 1800 640 {lab=VSS}
N 1800 540 1800 570 {lab=VSS}
N 1740 540 1760 540 {lab=vbn}
N 1800 130 1800 320 {lab=vcp}
N 1800 320 1800 510 {lab=vcp}
N 1800 320 1820 320 {lab=vcp}
N 2220 20 2220 70 {lab=VDD}
N 2220 70 2220 100 {lab=VDD}
N 2180 100 2180 130 {lab=vpt}
N 2180 130 2220 130 {lab=vpt}
N 2220 570 2220 640 {lab=VSS}
N 2220 540 2220 570 {lab=VSS}
N 2160 540 2180 540 {lab=vbn}
N 2580 570 2580 640 {lab=VSS}
N 2580 540 2580 570 {lab=VSS}
N 2520 540 2540 540 {lab=cmc}
N 2220 130 2220 320 {lab=vpt}
N 2220 320 2220 460 {lab=vpt}
N 2220 460 2220 510 {lab=vpt}
N 2580 460 2580 510 {lab=vpt}
N 2220 460 2580 460 {lab=vpt}
N 2220 320 2240 320 {lab=vpt}
N 540 370 640 370 {lab=vbn}
N 640 430 640 640 {lab=VSS}
N 960 370 1060 370 {lab=vbs}
N 1060 430 1060 640 {lab=VSS}
N 4200 20 4200 70 {lab=VDD}
N 4200 70 4200 100 {lab=VDD}
N 4140 100 4160 100 {lab=IB}
N 4200 130 4200 170 {}
N 4000 170 4200 170 {}
N 4200 170 4400 170 {}
N 4000 170 4000 210 {}
N 4400 170 4400 210 {}
N 4000 210 4000 240 {}
N 4400 210 4400 240 {}
N 3920 240 3960 240 {lab=INP}
N 4440 240 4480 240 {lab=INN}
N 3620 20 3620 70 {lab=VDD}
N 3620 70 3620 100 {lab=VDD}
N 3560 100 3580 100 {lab=vpt}
N 3560 240 3580 240 {lab=vcp}
N 3620 240 3640 240 {lab=VDD}
N 3560 380 3580 380 {lab=vcn}
N 3620 380 3640 380 {lab=VSS}
N 3620 570 3620 640 {lab=VSS}
N 3620 540 3620 570 {lab=VSS}
N 3560 540 3580 540 {lab=vbn}
N 3620 130 3620 210 {}
N 3620 270 3620 310 {lab=o1p}
N 3620 310 3620 350 {lab=o1p}
N 3620 410 3620 460 {lab=fp}
N 3620 460 3620 510 {lab=fp}
N 4000 270 4000 460 {lab=fp}
N 3620 460 3800 460 {lab=fp}
N 3800 460 4000 460 {lab=fp}
N 3800 520 3800 640 {lab=VSS}
N 4780 20 4780 70 {lab=VDD}
N 4780 70 4780 100 {lab=VDD}
N 4820 100 4840 100 {lab=vpt}
N 4820 240 4840 240 {lab=vcp}
N 4760 240 4780 240 {lab=VDD}
N 4820 380 4840 380 {lab=vcn}
N 4760 380 4780 380 {lab=VSS}
N 4780 570 4780 640 {lab=VSS}
N 4780 540 4780 570 {lab=VSS}
N 4820 540 4840 540 {lab=vbn}
N 4780 130 4780 210 {}
N 4780 270 4780 310 {lab=o1n}
N 4780 310 4780 350 {lab=o1n}
N 4780 410 4780 460 {lab=fn}
N 4780 460 4780 510 {lab=fn}
N 4400 270 4400 460 {lab=fn}
N 4400 460 4600 460 {lab=fn}
N 4600 460 4780 460 {lab=fn}
N 4600 520 4600 640 {lab=VSS}
N 2880 20 2880 210 {lab=VDD}
N 2880 210 2880 240 {lab=VDD}
N 2880 570 2880 640 {lab=VSS}
N 2880 540 2880 570 {lab=VSS}
N 2920 540 2940 540 {lab=vbs}
N 2880 270 2880 390 {lab=OUTP}
N 2880 390 2880 480 {lab=OUTP}
N 2880 480 2880 510 {lab=OUTP}
N 2820 390 2880 390 {lab=OUTP}
N 2960 310 3150 310 {lab=o1p}
N 3150 310 3380 310 {lab=o1p}
N 3380 310 3620 310 {lab=o1p}
N 2960 240 2960 310 {lab=o1p}
N 2920 240 2960 240 {lab=o1p}
N 3150 370 3150 400 {}
N 3150 460 3150 480 {lab=OUTP}
N 2880 480 3150 480 {lab=OUTP}
N 3380 370 3380 640 {lab=VSS}
N 5520 20 5520 210 {lab=VDD}
N 5520 210 5520 240 {lab=VDD}
N 5520 570 5520 640 {lab=VSS}
N 5520 540 5520 570 {lab=VSS}
N 5460 540 5480 540 {lab=vbs}
N 5520 270 5520 390 {lab=OUTN}
N 5520 390 5520 480 {lab=OUTN}
N 5520 480 5520 510 {lab=OUTN}
N 5520 390 5580 390 {lab=OUTN}
N 4780 310 5020 310 {lab=o1n}
N 5020 310 5250 310 {lab=o1n}
N 5250 310 5440 310 {lab=o1n}
N 5440 240 5440 310 {lab=o1n}
N 5440 240 5480 240 {lab=o1n}
N 5250 370 5250 400 {}
N 5250 460 5250 480 {lab=OUTN}
N 5250 480 5520 480 {lab=OUTN}
N 5020 370 5020 640 {lab=VSS}
N 2900 950 2900 970 {lab=OUTP}
N 3100 950 3100 970 {lab=OUTN}
N 3300 950 3300 970 {lab=OUTP}
N 3340 1000 3360 1000 {lab=RST}
N 3280 1000 3300 1000 {lab=VSS}
N 3500 950 3500 970 {lab=OUTN}
N 3540 1000 3560 1000 {lab=RST}
N 3480 1000 3500 1000 {lab=VSS}
N 3700 1160 3700 1180 {lab=VSS}
N 2900 1030 2900 1100 {lab=cmc}
N 3100 1030 3100 1100 {lab=cmc}
N 3300 1030 3300 1100 {lab=cmc}
N 3500 1030 3500 1100 {lab=cmc}
N 2900 1100 3100 1100 {lab=cmc}
N 3100 1100 3300 1100 {lab=cmc}
N 3300 1100 3500 1100 {lab=cmc}
N 3500 1100 3700 1100 {lab=cmc}
N 3700 1100 3800 1100 {lab=cmc}
N 4120 1030 4200 1030 {}
N 4200 1030 4280 1030 {}
N 4200 1030 4200 1120 {}
N 4120 1270 4200 1270 {}
N 4200 1270 4280 1270 {}
N 4200 1180 4200 1270 {}
N 4090 970 4090 990 {lab=REF1}
N 4090 1030 4090 1050 {lab=VSS}
N 4310 970 4310 990 {lab=CON2}
N 4310 1030 4310 1050 {lab=VSS}
N 4090 1210 4090 1230 {lab=REF1}
N 4090 1270 4090 1290 {lab=VSS}
N 4310 1210 4310 1230 {lab=CON2}
N 4310 1270 4310 1290 {lab=VSS}
N 4040 1270 4060 1270 {lab=vbn}
N 4340 1030 4360 1030 {lab=OUTP}
N 4340 1270 4360 1270 {lab=cmc}
N 4640 1030 4720 1030 {}
N 4720 1030 4800 1030 {}
N 4720 1030 4720 1120 {}
N 4640 1270 4720 1270 {}
N 4720 1270 4800 1270 {}
N 4720 1180 4720 1270 {}
N 4610 970 4610 990 {lab=REF1}
N 4610 1030 4610 1050 {lab=VSS}
N 4830 970 4830 990 {lab=CON2}
N 4830 1030 4830 1050 {lab=VSS}
N 4610 1210 4610 1230 {lab=REF1}
N 4610 1270 4610 1290 {lab=VSS}
N 4830 1210 4830 1230 {lab=CON2}
N 4830 1270 4830 1290 {lab=VSS}
N 4560 1030 4580 1030 {lab=VCM}
N 4560 1270 4580 1270 {lab=vbn}
N 4860 1030 4880 1030 {lab=OUTN}
N 4860 1270 4880 1270 {lab=cmc}
N 5160 1030 5240 1030 {}
N 5240 1030 5320 1030 {}
N 5240 1030 5240 1120 {}
N 5160 1270 5240 1270 {}
N 5240 1270 5320 1270 {}
N 5240 1180 5240 1270 {}
N 5130 970 5130 990 {lab=REF2}
N 5130 1030 5130 1050 {lab=VSS}
N 5350 970 5350 990 {lab=CON1}
N 5350 1030 5350 1050 {lab=VSS}
N 5130 1210 5130 1230 {lab=REF2}
N 5130 1270 5130 1290 {lab=VSS}
N 5350 1210 5350 1230 {lab=CON1}
N 5350 1270 5350 1290 {lab=VSS}
N 5080 1030 5100 1030 {lab=VCM}
N 5080 1270 5100 1270 {lab=vbn}
N 5380 1030 5400 1030 {lab=OUTP}
N 5380 1270 5400 1270 {lab=cmc}
N 5680 1030 5760 1030 {}
N 5760 1030 5840 1030 {}
N 5760 1030 5760 1120 {}
N 5680 1270 5760 1270 {}
N 5760 1270 5840 1270 {}
N 5760 1180 5760 1270 {}
N 5650 970 5650 990 {lab=REF2}
N 5650 1030 5650 1050 {lab=VSS}
N 5870 970 5870 990 {lab=CON1}
N 5870 1030 5870 1050 {lab=VSS}
N 5650 1210 5650 1230 {lab=REF2}
N 5650 1270 5650 1290 {lab=VSS}
N 5870 1210 5870 1230 {lab=CON1}
N 5870 1270 5870 1290 {lab=VSS}
N 5600 1030 5620 1030 {lab=VCM}
N 5600 1270 5620 1270 {lab=vbn}
N 5900 1030 5920 1030 {lab=OUTN}
N 5900 1270 5920 1270 {lab=cmc}
N 60 20 120 20 {lab=VDD}
N 120 20 540 20 {lab=VDD}
N 540 20 960 20 {lab=VDD}
N 960 20 1380 20 {lab=VDD}
N 1380 20 1800 20 {lab=VDD}
N 1800 20 2220 20 {lab=VDD}
N 2220 20 2880 20 {lab=VDD}
N 2880 20 3620 20 {lab=VDD}
N 3620 20 4200 20 {lab=VDD}
N 4200 20 4780 20 {lab=VDD}
N 4780 20 5520 20 {lab=VDD}
N 480 640 540 640 {lab=VSS}
N 540 640 640 640 {lab=VSS}
N 640 640 960 640 {lab=VSS}
N 960 640 1060 640 {lab=VSS}
N 1060 640 1380 640 {lab=VSS}
N 1380 640 1800 640 {lab=VSS}
N 1800 640 2220 640 {lab=VSS}
N 2220 640 2580 640 {lab=VSS}
N 2580 640 2880 640 {lab=VSS}
N 2880 640 3380 640 {lab=VSS}
N 3380 640 3620 640 {lab=VSS}
N 3620 640 3800 640 {lab=VSS}
N 3800 640 4600 640 {lab=VSS}
N 4600 640 4780 640 {lab=VSS}
N 4780 640 5020 640 {lab=VSS}
N 5020 640 5520 640 {lab=VSS}
N 4020 1030 4060 1030 {lab=VCM}
C {lab_pin.sym} 480 100 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 560 320 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 900 100 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 980 320 0 1 {name=l4 lab=vbs}
C {lab_pin.sym} 1320 100 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 1400 320 0 1 {name=l6 lab=vcn}
C {lab_pin.sym} 1740 540 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 1820 320 0 1 {name=l8 lab=vcp}
C {lab_pin.sym} 2160 540 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 2520 540 0 0 {name=l10 lab=cmc}
C {lab_pin.sym} 2240 320 0 1 {name=l11 lab=vpt}
C {lab_pin.sym} 4140 100 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 3560 100 0 0 {name=l13 lab=vpt}
C {lab_pin.sym} 3560 240 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 3640 240 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 3560 380 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 3640 380 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 3560 540 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 4840 100 0 1 {name=l19 lab=vpt}
C {lab_pin.sym} 4840 240 0 1 {name=l20 lab=vcp}
C {lab_pin.sym} 4760 240 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 4840 380 0 1 {name=l22 lab=vcn}
C {lab_pin.sym} 4760 380 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 4840 540 0 1 {name=l24 lab=vbn}
C {lab_pin.sym} 2940 540 0 1 {name=l25 lab=vbs}
C {lab_pin.sym} 5460 540 0 0 {name=l26 lab=vbs}
C {lab_pin.sym} 3520 310 1 0 {name=l27 lab=o1p}
C {lab_pin.sym} 4880 310 1 0 {name=l28 lab=o1n}
C {lab_pin.sym} 3900 460 1 0 {name=l29 lab=fp}
C {lab_pin.sym} 4500 460 1 0 {name=l30 lab=fn}
C {lab_pin.sym} 2900 950 1 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 3100 950 1 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 3300 950 1 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 3360 1000 0 1 {name=l34 lab=RST}
C {lab_pin.sym} 3280 1000 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 3500 950 1 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 3560 1000 0 1 {name=l37 lab=RST}
C {lab_pin.sym} 3480 1000 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3700 1180 3 0 {name=l39 lab=VSS}
C {lab_pin.sym} 3800 1100 0 1 {name=l40 lab=cmc}
C {lab_pin.sym} 4090 970 1 0 {name=l41 lab=REF1}
C {lab_pin.sym} 4090 1050 3 0 {name=l42 lab=VSS}
C {lab_pin.sym} 4310 970 1 0 {name=l43 lab=CON2}
C {lab_pin.sym} 4310 1050 3 0 {name=l44 lab=VSS}
C {lab_pin.sym} 4090 1210 1 0 {name=l45 lab=REF1}
C {lab_pin.sym} 4090 1290 3 0 {name=l46 lab=VSS}
C {lab_pin.sym} 4310 1210 1 0 {name=l47 lab=CON2}
C {lab_pin.sym} 4310 1290 3 0 {name=l48 lab=VSS}
C {lab_pin.sym} 4040 1270 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 4360 1030 0 1 {name=l50 lab=OUTP}
C {lab_pin.sym} 4360 1270 0 1 {name=l51 lab=cmc}
C {lab_pin.sym} 4610 970 1 0 {name=l52 lab=REF1}
C {lab_pin.sym} 4610 1050 3 0 {name=l53 lab=VSS}
C {lab_pin.sym} 4830 970 1 0 {name=l54 lab=CON2}
C {lab_pin.sym} 4830 1050 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 4610 1210 1 0 {name=l56 lab=REF1}
C {lab_pin.sym} 4610 1290 3 0 {name=l57 lab=VSS}
C {lab_pin.sym} 4830 1210 1 0 {name=l58 lab=CON2}
C {lab_pin.sym} 4830 1290 3 0 {name=l59 lab=VSS}
C {lab_pin.sym} 4560 1030 0 0 {name=l60 lab=VCM}
C {lab_pin.sym} 4560 1270 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 4880 1030 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 4880 1270 0 1 {name=l63 lab=cmc}
C {lab_pin.sym} 5130 970 1 0 {name=l64 lab=REF2}
C {lab_pin.sym} 5130 1050 3 0 {name=l65 lab=VSS}
C {lab_pin.sym} 5350 970 1 0 {name=l66 lab=CON1}
C {lab_pin.sym} 5350 1050 3 0 {name=l67 lab=VSS}
C {lab_pin.sym} 5130 1210 1 0 {name=l68 lab=REF2}
C {lab_pin.sym} 5130 1290 3 0 {name=l69 lab=VSS}
C {lab_pin.sym} 5350 1210 1 0 {name=l70 lab=CON1}
C {lab_pin.sym} 5350 1290 3 0 {name=l71 lab=VSS}
C {lab_pin.sym} 5080 1030 0 0 {name=l72 lab=VCM}
C {lab_pin.sym} 5080 1270 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 5400 1030 0 1 {name=l74 lab=OUTP}
C {lab_pin.sym} 5400 1270 0 1 {name=l75 lab=cmc}
C {lab_pin.sym} 5650 970 1 0 {name=l76 lab=REF2}
C {lab_pin.sym} 5650 1050 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} 5870 970 1 0 {name=l78 lab=CON1}
C {lab_pin.sym} 5870 1050 3 0 {name=l79 lab=VSS}
C {lab_pin.sym} 5650 1210 1 0 {name=l80 lab=REF2}
C {lab_pin.sym} 5650 1290 3 0 {name=l81 lab=VSS}
C {lab_pin.sym} 5870 1210 1 0 {name=l82 lab=CON1}
C {lab_pin.sym} 5870 1290 3 0 {name=l83 lab=VSS}
C {lab_pin.sym} 5600 1030 0 0 {name=l84 lab=VCM}
C {lab_pin.sym} 5600 1270 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 5920 1030 0 1 {name=l86 lab=OUTN}
C {lab_pin.sym} 5920 1270 0 1 {name=l87 lab=cmc}
