v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ota23.sch    OTA of integrators 2 and 3, resized ota1
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ota23   integrators 2 and 3, integrate in phase 2} 0 -260 0 0 0.6 0.6 {}
T {bias} 40 -120 0 0 0.4 0.4 {}
T {first stage, folded cascode} 3500 -120 0 0 0.4 0.4 {}
T {second stage} 3100 -120 0 0 0.4 0.4 {}
T {switched-capacitor CMFB} 5900 -120 0 0 0.4 0.4 {}
T {CMFB phases from clockgen, at VDDD levels} 5900 -80 0 0 0.2 0.2 {}
C {iopin.sym} 60 20 0 0 {name=p0 lab=VDD}
C {iopin.sym} 480 640 0 0 {name=p1 lab=VSS}
C {ipin.sym} 3920 240 0 0 {name=p2 lab=INP}
C {ipin.sym} 4480 240 2 0 {name=p3 lab=INN}
C {opin.sym} 2820 390 2 0 {name=p4 lab=OUTP}
C {opin.sym} 5580 390 0 0 {name=p5 lab=OUTN}
C {ipin.sym} 5970 780 0 0 {name=p6 lab=VCM}
C {iopin.sym} 40 100 0 0 {name=p7 lab=IB}
C {ipin.sym} 5960 -40 0 0 {name=p8 lab=CON1}
C {ipin.sym} 5960 -10 0 0 {name=p9 lab=CON2}
C {ipin.sym} 5960 20 0 0 {name=p11 lab=REF1}
C {ipin.sym} 5960 50 0 0 {name=p12 lab=REF2}
C {ipin.sym} 5960 80 0 0 {name=p10 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB diode, L 1 matches every PMOS mirror} 130 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MBN1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the NMOS reference} 550 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MBN l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS reference, L 2 like M3, MPF and MPC} 550 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MBN3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the second-stage reference} 970 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 540 0 0 {name=MBS l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second-stage reference, L 1 and 10 um fingers like M11} 970 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MBC1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into the cascode bias} 1390 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=MCN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow L 0.5 diode puts the fold nodes near 0.25 V} 1390 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MCP l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow diode leaves about 0.25 V across M6} 1810 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 540 0 0 {name=MBC2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA out of the PMOS cascode bias} 1810 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPT l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the top sources, 1:1 to M6} 2230 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=MPF l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed share of the top-source current} 2230 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 540 0 0 {name=MPC l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB share, sets the common-mode loop gain} 2590 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 100 0 0 {name=MT l=1u w=32u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 3.2 times IB} 4210 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 240 0 0 {name=M1P l=0.5u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion for gm, 30 um2 gate against 1/f noise} 4010 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 240 0 1 {name=M1N l=0.5u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1P} 4410 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=M6P l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 1 at 0.2 V overdrive, low gm and 1/f noise} 3630 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=M5P l=0.3u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for headroom at ss 125 C} 3630 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 380 0 0 {name=M4P l=0.5u w=13.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.5 for cascode gain at 0.4 V} 3630 418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=M3P l=2u w=26.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 2 at high overdrive, low gm and 1/f noise} 3630 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 100 0 1 {name=M6N l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M6P} 4790 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 240 0 1 {name=M5N l=0.3u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M5P} 4790 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 380 0 1 {name=M4N l=0.5u w=13.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4P} 4790 418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 540 0 1 {name=M3N l=2u w=26.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M3P} 4790 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 240 0 1 {name=M10P l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 keeps o1 light, gm sets the output pole} 2890 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 540 0 1 {name=M11P l=1u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 times MBS, low density keeps it saturated at 0.15 V} 2890 578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 340 0 0 {name=CCP model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
T {300 fF with gm1 sets GBW} 3170 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 430 0 0 {name=RZP w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero just below the hold-phase crossover} 3170 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 240 0 0 {name=M10N l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M10P} 5530 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 540 0 0 {name=M11N l=1u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11P} 5530 578 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 340 0 0 {name=CCN model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
T {as CCP} 5270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5250 430 0 0 {name=RZN w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RZP} 5270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CD model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
T {keeps vbn quiet for the common-mode loop} 660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 400 0 0 {name=CDS model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
T {keeps vbs quiet for the common-mode loop} 1080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3380 340 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load on o1p} 3400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5020 340 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load on o1n} 5040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 490 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
T {wire load on fp} 3820 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4600 490 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {wire load on fn} 4620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 430 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {wire load on cmc} 6820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 300 0 0 {name=CSP model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
T {60 fF sense capacitor} 6020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6200 300 0 0 {name=CSN model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
T {as CSP} 6220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 300 2 0 {name=MRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset ties cmc to the output CM, loop stays closed} 6450 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 300 2 0 {name=MRN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MRP} 6650 338 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 900 0 0 {name=CAP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {20 fF, 0.3 of the sense capacitor} 6170 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 760 1 0 {name=MVAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 5980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 1000 1 0 {name=MBAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 5980 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6260 760 3 1 {name=MOAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 5980 672 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6260 1000 3 1 {name=MCAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 for overdrive at ss -40 C} 5980 1122 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6670 900 0 0 {name=CAN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 760 1 0 {name=MVAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 1000 1 0 {name=MBAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 760 3 1 {name=MOAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 1000 3 1 {name=MCAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7190 900 0 0 {name=CBP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 760 1 0 {name=MVBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 1000 1 0 {name=MBBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 760 3 1 {name=MOBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 1000 3 1 {name=MCBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7710 900 0 0 {name=CBN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 760 1 0 {name=MVBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1000 1 0 {name=MBBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 760 3 1 {name=MOBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 1000 3 1 {name=MCBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
N 4200 130 4200 170 {lab=tail}
N 4000 170 4200 170 {lab=tail}
N 4200 170 4400 170 {lab=tail}
N 4000 170 4000 210 {lab=tail}
N 4400 170 4400 210 {lab=tail}
N 4000 210 4000 240 {lab=tail}
N 4400 210 4400 240 {lab=tail}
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
N 3620 130 3620 210 {lab=xp}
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
N 4780 130 4780 210 {lab=xn}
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
N 3150 370 3150 400 {lab=zp}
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
N 5250 370 5250 400 {lab=zn}
N 5250 460 5250 480 {lab=OUTN}
N 5250 480 5520 480 {lab=OUTN}
N 5020 370 5020 640 {lab=VSS}
N 6000 250 6000 270 {lab=OUTP}
N 6200 250 6200 270 {lab=OUTN}
N 6400 250 6400 270 {lab=OUTP}
N 6440 300 6460 300 {lab=RST}
N 6380 300 6400 300 {lab=VSS}
N 6600 250 6600 270 {lab=OUTN}
N 6640 300 6660 300 {lab=RST}
N 6580 300 6600 300 {lab=VSS}
N 6800 460 6800 480 {lab=VSS}
N 6000 330 6000 400 {lab=cmc}
N 6200 330 6200 400 {lab=cmc}
N 6400 330 6400 400 {lab=cmc}
N 6600 330 6600 400 {lab=cmc}
N 6000 400 6200 400 {lab=cmc}
N 6200 400 6400 400 {lab=cmc}
N 6400 400 6600 400 {lab=cmc}
N 6600 400 6800 400 {lab=cmc}
N 6800 400 6900 400 {lab=cmc}
N 6070 780 6150 780 {lab=aap}
N 6150 780 6230 780 {lab=aap}
N 6150 780 6150 870 {lab=aap}
N 6070 1020 6150 1020 {lab=bap}
N 6150 1020 6230 1020 {lab=bap}
N 6150 930 6150 1020 {lab=bap}
N 6040 720 6040 740 {lab=REF1}
N 6040 780 6040 800 {lab=VSS}
N 6260 720 6260 740 {lab=CON2}
N 6260 780 6260 800 {lab=VSS}
N 6040 960 6040 980 {lab=REF1}
N 6040 1020 6040 1040 {lab=VSS}
N 6260 960 6260 980 {lab=CON2}
N 6260 1020 6260 1040 {lab=VSS}
N 5990 1020 6010 1020 {lab=vbn}
N 6290 780 6310 780 {lab=OUTP}
N 6290 1020 6310 1020 {lab=cmc}
N 6590 780 6670 780 {lab=aan}
N 6670 780 6750 780 {lab=aan}
N 6670 780 6670 870 {lab=aan}
N 6590 1020 6670 1020 {lab=ban}
N 6670 1020 6750 1020 {lab=ban}
N 6670 930 6670 1020 {lab=ban}
N 6560 720 6560 740 {lab=REF1}
N 6560 780 6560 800 {lab=VSS}
N 6780 720 6780 740 {lab=CON2}
N 6780 780 6780 800 {lab=VSS}
N 6560 960 6560 980 {lab=REF1}
N 6560 1020 6560 1040 {lab=VSS}
N 6780 960 6780 980 {lab=CON2}
N 6780 1020 6780 1040 {lab=VSS}
N 6510 780 6530 780 {lab=VCM}
N 6510 1020 6530 1020 {lab=vbn}
N 6810 780 6830 780 {lab=OUTN}
N 6810 1020 6830 1020 {lab=cmc}
N 7110 780 7190 780 {lab=abp}
N 7190 780 7270 780 {lab=abp}
N 7190 780 7190 870 {lab=abp}
N 7110 1020 7190 1020 {lab=bbp}
N 7190 1020 7270 1020 {lab=bbp}
N 7190 930 7190 1020 {lab=bbp}
N 7080 720 7080 740 {lab=REF2}
N 7080 780 7080 800 {lab=VSS}
N 7300 720 7300 740 {lab=CON1}
N 7300 780 7300 800 {lab=VSS}
N 7080 960 7080 980 {lab=REF2}
N 7080 1020 7080 1040 {lab=VSS}
N 7300 960 7300 980 {lab=CON1}
N 7300 1020 7300 1040 {lab=VSS}
N 7030 780 7050 780 {lab=VCM}
N 7030 1020 7050 1020 {lab=vbn}
N 7330 780 7350 780 {lab=OUTP}
N 7330 1020 7350 1020 {lab=cmc}
N 7630 780 7710 780 {lab=abn}
N 7710 780 7790 780 {lab=abn}
N 7710 780 7710 870 {lab=abn}
N 7630 1020 7710 1020 {lab=bbn}
N 7710 1020 7790 1020 {lab=bbn}
N 7710 930 7710 1020 {lab=bbn}
N 7600 720 7600 740 {lab=REF2}
N 7600 780 7600 800 {lab=VSS}
N 7820 720 7820 740 {lab=CON1}
N 7820 780 7820 800 {lab=VSS}
N 7600 960 7600 980 {lab=REF2}
N 7600 1020 7600 1040 {lab=VSS}
N 7820 960 7820 980 {lab=CON1}
N 7820 1020 7820 1040 {lab=VSS}
N 7550 780 7570 780 {lab=VCM}
N 7550 1020 7570 1020 {lab=vbn}
N 7850 780 7870 780 {lab=OUTN}
N 7850 1020 7870 1020 {lab=cmc}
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
N 5970 780 6010 780 {lab=VCM}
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
C {lab_pin.sym} 6000 250 1 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 6200 250 1 0 {name=l28 lab=OUTN}
C {lab_pin.sym} 6400 250 1 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 6460 300 0 1 {name=l30 lab=RST}
C {lab_pin.sym} 6380 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 6600 250 1 0 {name=l32 lab=OUTN}
C {lab_pin.sym} 6660 300 0 1 {name=l33 lab=RST}
C {lab_pin.sym} 6580 300 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 6800 480 3 0 {name=l35 lab=VSS}
C {lab_pin.sym} 6900 400 0 1 {name=l36 lab=cmc}
C {lab_pin.sym} 6040 720 1 0 {name=l37 lab=REF1}
C {lab_pin.sym} 6040 800 3 0 {name=l38 lab=VSS}
C {lab_pin.sym} 6260 720 1 0 {name=l39 lab=CON2}
C {lab_pin.sym} 6260 800 3 0 {name=l40 lab=VSS}
C {lab_pin.sym} 6040 960 1 0 {name=l41 lab=REF1}
C {lab_pin.sym} 6040 1040 3 0 {name=l42 lab=VSS}
C {lab_pin.sym} 6260 960 1 0 {name=l43 lab=CON2}
C {lab_pin.sym} 6260 1040 3 0 {name=l44 lab=VSS}
C {lab_pin.sym} 5990 1020 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 6310 780 0 1 {name=l46 lab=OUTP}
C {lab_pin.sym} 6310 1020 0 1 {name=l47 lab=cmc}
C {lab_pin.sym} 6560 720 1 0 {name=l48 lab=REF1}
C {lab_pin.sym} 6560 800 3 0 {name=l49 lab=VSS}
C {lab_pin.sym} 6780 720 1 0 {name=l50 lab=CON2}
C {lab_pin.sym} 6780 800 3 0 {name=l51 lab=VSS}
C {lab_pin.sym} 6560 960 1 0 {name=l52 lab=REF1}
C {lab_pin.sym} 6560 1040 3 0 {name=l53 lab=VSS}
C {lab_pin.sym} 6780 960 1 0 {name=l54 lab=CON2}
C {lab_pin.sym} 6780 1040 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 6510 780 0 0 {name=l56 lab=VCM}
C {lab_pin.sym} 6510 1020 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 6830 780 0 1 {name=l58 lab=OUTN}
C {lab_pin.sym} 6830 1020 0 1 {name=l59 lab=cmc}
C {lab_pin.sym} 7080 720 1 0 {name=l60 lab=REF2}
C {lab_pin.sym} 7080 800 3 0 {name=l61 lab=VSS}
C {lab_pin.sym} 7300 720 1 0 {name=l62 lab=CON1}
C {lab_pin.sym} 7300 800 3 0 {name=l63 lab=VSS}
C {lab_pin.sym} 7080 960 1 0 {name=l64 lab=REF2}
C {lab_pin.sym} 7080 1040 3 0 {name=l65 lab=VSS}
C {lab_pin.sym} 7300 960 1 0 {name=l66 lab=CON1}
C {lab_pin.sym} 7300 1040 3 0 {name=l67 lab=VSS}
C {lab_pin.sym} 7030 780 0 0 {name=l68 lab=VCM}
C {lab_pin.sym} 7030 1020 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 7350 780 0 1 {name=l70 lab=OUTP}
C {lab_pin.sym} 7350 1020 0 1 {name=l71 lab=cmc}
C {lab_pin.sym} 7600 720 1 0 {name=l72 lab=REF2}
C {lab_pin.sym} 7600 800 3 0 {name=l73 lab=VSS}
C {lab_pin.sym} 7820 720 1 0 {name=l74 lab=CON1}
C {lab_pin.sym} 7820 800 3 0 {name=l75 lab=VSS}
C {lab_pin.sym} 7600 960 1 0 {name=l76 lab=REF2}
C {lab_pin.sym} 7600 1040 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} 7820 960 1 0 {name=l78 lab=CON1}
C {lab_pin.sym} 7820 1040 3 0 {name=l79 lab=VSS}
C {lab_pin.sym} 7550 780 0 0 {name=l80 lab=VCM}
C {lab_pin.sym} 7550 1020 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 7870 780 0 1 {name=l82 lab=OUTN}
C {lab_pin.sym} 7870 1020 0 1 {name=l83 lab=cmc}
