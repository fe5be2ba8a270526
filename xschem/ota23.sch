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
T {ports} -40 -120 0 0 0.4 0.4 {}
T {bias} 300 -120 0 0 0.4 0.4 {}
T {first stage, folded cascode} 2100 -120 0 0 0.4 0.4 {}
T {second stage} 3600 -120 0 0 0.4 0.4 {}
T {switched-capacitor CMFB} 5100 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 60 0 0 {name=p2 lab=INP}
C {ipin.sym} 0 90 0 0 {name=p3 lab=INN}
C {opin.sym} 0 120 0 0 {name=p4 lab=OUTP}
C {opin.sym} 0 150 0 0 {name=p5 lab=OUTN}
C {ipin.sym} 0 180 0 0 {name=p6 lab=VCM}
C {iopin.sym} 0 210 0 0 {name=p7 lab=IB}
C {ipin.sym} 0 240 0 0 {name=p8 lab=CON1}
C {ipin.sym} 0 270 0 0 {name=p9 lab=CON2}
C {ipin.sym} 0 300 0 0 {name=p11 lab=REF1}
C {ipin.sym} 0 330 0 0 {name=p12 lab=REF2}
C {ipin.sym} 0 360 0 0 {name=p10 lab=RST}
T {CMFB phases from clockgen, at VDDD levels} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l100 lab=IB}
C {lab_pin.sym} 280 100 0 0 {name=l101 lab=IB}
C {lab_pin.sym} 320 70 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l103 lab=VDD}
T {IB diode, L 1 matches every PMOS mirror} 260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MBN1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l104 lab=vbn}
C {lab_pin.sym} 580 100 0 0 {name=l105 lab=IB}
C {lab_pin.sym} 620 70 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l107 lab=VDD}
T {20 uA into the NMOS reference} 560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MBN l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l108 lab=vbn}
C {lab_pin.sym} 580 320 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 620 350 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l111 lab=VSS}
T {NMOS reference, L 2 like M3, MPF and MPC} 560 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MBN3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l112 lab=vbs}
C {lab_pin.sym} 280 320 0 0 {name=l113 lab=IB}
C {lab_pin.sym} 320 290 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 320 320 0 1 {name=l115 lab=VDD}
T {20 uA into the second-stage reference} 260 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MBS l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l116 lab=vbs}
C {lab_pin.sym} 280 540 0 0 {name=l117 lab=vbs}
C {lab_pin.sym} 320 570 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 320 540 0 1 {name=l119 lab=VSS}
T {second-stage reference, L 1 and 10 um fingers like M11} 260 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MBC1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l120 lab=vcn}
C {lab_pin.sym} 880 100 0 0 {name=l121 lab=IB}
C {lab_pin.sym} 920 70 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l123 lab=VDD}
T {10 uA into the cascode bias} 860 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MCN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l124 lab=vcn}
C {lab_pin.sym} 880 320 0 0 {name=l125 lab=vcn}
C {lab_pin.sym} 920 350 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 920 320 0 1 {name=l127 lab=VSS}
T {narrow L 0.5 diode puts the fold nodes near 0.25 V} 860 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MCP l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l128 lab=vcp}
C {lab_pin.sym} 1180 100 0 0 {name=l129 lab=vcp}
C {lab_pin.sym} 1220 70 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l131 lab=VDD}
T {narrow diode leaves about 0.25 V across M6} 1160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MBC2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l132 lab=vcp}
C {lab_pin.sym} 1180 320 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 1220 350 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 320 0 1 {name=l135 lab=VSS}
T {10 uA out of the PMOS cascode bias} 1160 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MPT l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l136 lab=vpt}
C {lab_pin.sym} 1480 100 0 0 {name=l137 lab=vpt}
C {lab_pin.sym} 1520 70 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l139 lab=VDD}
T {diode of the top sources, 1:1 to M6} 1460 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MPF l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l140 lab=vpt}
C {lab_pin.sym} 1480 320 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 1520 350 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l143 lab=VSS}
T {fixed share of the top-source current} 1460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MPC l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=l144 lab=vpt}
C {lab_pin.sym} 1480 540 0 0 {name=l145 lab=cmc}
C {lab_pin.sym} 1520 570 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1520 540 0 1 {name=l147 lab=VSS}
T {CMFB share, sets the common-mode loop gain} 1460 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MT l=1u w=32u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l148 lab=tail}
C {lab_pin.sym} 2080 100 0 0 {name=l149 lab=IB}
C {lab_pin.sym} 2120 70 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2120 100 0 1 {name=l151 lab=VDD}
T {tail, 3.2 times IB} 2060 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=M1P l=0.5u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l152 lab=fp}
C {lab_pin.sym} 2080 320 0 0 {name=l153 lab=INP}
C {lab_pin.sym} 2120 290 0 1 {name=l154 lab=tail}
C {lab_pin.sym} 2120 320 0 1 {name=l155 lab=tail}
T {weak inversion for gm, 30 um2 gate against 1/f noise} 2060 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 320 0 0 {name=M1N l=0.5u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 350 0 1 {name=l156 lab=fn}
C {lab_pin.sym} 2680 320 0 0 {name=l157 lab=INN}
C {lab_pin.sym} 2720 290 0 1 {name=l158 lab=tail}
C {lab_pin.sym} 2720 320 0 1 {name=l159 lab=tail}
T {matched to M1P} 2660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=M6P l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l160 lab=xp}
C {lab_pin.sym} 2380 100 0 0 {name=l161 lab=vpt}
C {lab_pin.sym} 2420 70 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=l163 lab=VDD}
T {L 1 at 0.2 V overdrive, low gm and 1/f noise} 2360 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=M5P l=0.3u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 350 0 1 {name=l164 lab=o1p}
C {lab_pin.sym} 2380 320 0 0 {name=l165 lab=vcp}
C {lab_pin.sym} 2420 290 0 1 {name=l166 lab=xp}
C {lab_pin.sym} 2420 320 0 1 {name=l167 lab=VDD}
T {wide for headroom at ss 125 C} 2360 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=M4P l=0.5u w=13.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 1 {name=l168 lab=o1p}
C {lab_pin.sym} 2380 540 0 0 {name=l169 lab=vcn}
C {lab_pin.sym} 2420 570 0 1 {name=l170 lab=fp}
C {lab_pin.sym} 2420 540 0 1 {name=l171 lab=VSS}
T {L 0.5 for cascode gain at 0.4 V} 2360 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=M3P l=2u w=26.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l172 lab=fp}
C {lab_pin.sym} 2380 760 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 2420 790 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 2420 760 0 1 {name=l175 lab=VSS}
T {L 2 at high overdrive, low gm and 1/f noise} 2360 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=M6N l=1u w=19u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l176 lab=xn}
C {lab_pin.sym} 2980 100 0 0 {name=l177 lab=vpt}
C {lab_pin.sym} 3020 70 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 3020 100 0 1 {name=l179 lab=VDD}
T {as M6P} 2960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 320 0 0 {name=M5N l=0.3u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 350 0 1 {name=l180 lab=o1n}
C {lab_pin.sym} 2980 320 0 0 {name=l181 lab=vcp}
C {lab_pin.sym} 3020 290 0 1 {name=l182 lab=xn}
C {lab_pin.sym} 3020 320 0 1 {name=l183 lab=VDD}
T {as M5P} 2960 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 540 0 0 {name=M4N l=0.5u w=13.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 1 {name=l184 lab=o1n}
C {lab_pin.sym} 2980 540 0 0 {name=l185 lab=vcn}
C {lab_pin.sym} 3020 570 0 1 {name=l186 lab=fn}
C {lab_pin.sym} 3020 540 0 1 {name=l187 lab=VSS}
T {as M4P} 2960 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 760 0 0 {name=M3N l=2u w=26.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l188 lab=fn}
C {lab_pin.sym} 2980 760 0 0 {name=l189 lab=vbn}
C {lab_pin.sym} 3020 790 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 3020 760 0 1 {name=l191 lab=VSS}
T {as M3P} 2960 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=M10P l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l192 lab=OUTP}
C {lab_pin.sym} 3580 100 0 0 {name=l193 lab=o1p}
C {lab_pin.sym} 3620 70 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 3620 100 0 1 {name=l195 lab=VDD}
T {L 0.2 keeps o1 light, gm sets the output pole} 3560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=M11P l=1u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l196 lab=OUTP}
C {lab_pin.sym} 3580 540 0 0 {name=l197 lab=vbs}
C {lab_pin.sym} 3620 570 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3620 540 0 1 {name=l199 lab=VSS}
T {6 times MBS, low density keeps it saturated at 0.15 V} 3560 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 100 0 0 {name=CCP model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 70 0 1 {name=l200 lab=o1p}
C {lab_pin.sym} 3900 130 0 1 {name=l201 lab=zp}
T {300 fF with gm1 sets GBW} 3860 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 320 0 0 {name=RZP w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 290 0 1 {name=l202 lab=zp}
C {lab_pin.sym} 3900 350 0 1 {name=l203 lab=OUTP}
T {zero just below the hold-phase crossover} 3860 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 100 0 0 {name=M10N l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l204 lab=OUTN}
C {lab_pin.sym} 4180 100 0 0 {name=l205 lab=o1n}
C {lab_pin.sym} 4220 70 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 4220 100 0 1 {name=l207 lab=VDD}
T {as M10P} 4160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 540 0 0 {name=M11N l=1u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 510 0 1 {name=l208 lab=OUTN}
C {lab_pin.sym} 4180 540 0 0 {name=l209 lab=vbs}
C {lab_pin.sym} 4220 570 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 4220 540 0 1 {name=l211 lab=VSS}
T {as M11P} 4160 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 100 0 0 {name=CCN model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 70 0 1 {name=l212 lab=o1n}
C {lab_pin.sym} 4500 130 0 1 {name=l213 lab=zn}
T {as CCP} 4460 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 320 0 0 {name=RZN w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 290 0 1 {name=l214 lab=zn}
C {lab_pin.sym} 4500 350 0 1 {name=l215 lab=OUTN}
T {as RZP} 4460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 540 0 0 {name=CD model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 510 0 1 {name=l216 lab=vbn}
C {lab_pin.sym} 1800 570 0 1 {name=l217 lab=VSS}
T {keeps vbn quiet for the common-mode loop} 1760 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 760 0 0 {name=CDS model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 730 0 1 {name=l218 lab=vbs}
C {lab_pin.sym} 1800 790 0 1 {name=l219 lab=VSS}
T {keeps vbs quiet for the common-mode loop} 1760 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 760 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 730 0 1 {name=l220 lab=o1p}
C {lab_pin.sym} 3600 790 0 1 {name=l221 lab=VSS}
T {wire load on o1p} 3560 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 760 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3900 730 0 1 {name=l222 lab=o1n}
C {lab_pin.sym} 3900 790 0 1 {name=l223 lab=VSS}
T {wire load on o1n} 3860 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 760 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 730 0 1 {name=l224 lab=fp}
C {lab_pin.sym} 4200 790 0 1 {name=l225 lab=VSS}
T {wire load on fp} 4160 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 760 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4500 730 0 1 {name=l226 lab=fn}
C {lab_pin.sym} 4500 790 0 1 {name=l227 lab=VSS}
T {wire load on fn} 4460 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 760 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4800 730 0 1 {name=l228 lab=cmc}
C {lab_pin.sym} 4800 790 0 1 {name=l229 lab=VSS}
T {wire load on cmc} 4760 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 100 0 0 {name=CSP model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 70 0 1 {name=l230 lab=OUTP}
C {lab_pin.sym} 5100 130 0 1 {name=l231 lab=cmc}
T {60 fF sense capacitor} 5060 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 100 0 0 {name=CSN model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5400 70 0 1 {name=l232 lab=OUTN}
C {lab_pin.sym} 5400 130 0 1 {name=l233 lab=cmc}
T {as CSP} 5360 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 100 0 0 {name=MRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 70 0 1 {name=l234 lab=cmc}
C {lab_pin.sym} 5680 100 0 0 {name=l235 lab=RST}
C {lab_pin.sym} 5720 130 0 1 {name=l236 lab=OUTP}
C {lab_pin.sym} 5720 100 0 1 {name=l237 lab=VSS}
T {reset ties cmc to the output CM, loop stays closed} 5660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 100 0 0 {name=MRN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 70 0 1 {name=l238 lab=cmc}
C {lab_pin.sym} 5980 100 0 0 {name=l239 lab=RST}
C {lab_pin.sym} 6020 130 0 1 {name=l240 lab=OUTN}
C {lab_pin.sym} 6020 100 0 1 {name=l241 lab=VSS}
T {as MRP} 5960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 540 0 0 {name=CAP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 510 0 1 {name=l242 lab=aap}
C {lab_pin.sym} 5100 570 0 1 {name=l243 lab=bap}
T {20 fF, 0.3 of the sense capacitor} 5060 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 760 0 0 {name=MVAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 730 0 1 {name=l244 lab=aap}
C {lab_pin.sym} 5080 760 0 0 {name=l245 lab=REF1}
C {lab_pin.sym} 5120 790 0 1 {name=l246 lab=VCM}
C {lab_pin.sym} 5120 760 0 1 {name=l247 lab=VSS}
T {L 0.3 for overdrive at ss -40 C} 5060 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 980 0 0 {name=MBAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 950 0 1 {name=l248 lab=bap}
C {lab_pin.sym} 5080 980 0 0 {name=l249 lab=REF1}
C {lab_pin.sym} 5120 1010 0 1 {name=l250 lab=vbn}
C {lab_pin.sym} 5120 980 0 1 {name=l251 lab=VSS}
T {L 0.3 for overdrive at ss -40 C} 5060 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1200 0 0 {name=MOAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1170 0 1 {name=l252 lab=aap}
C {lab_pin.sym} 5080 1200 0 0 {name=l253 lab=CON2}
C {lab_pin.sym} 5120 1230 0 1 {name=l254 lab=OUTP}
C {lab_pin.sym} 5120 1200 0 1 {name=l255 lab=VSS}
T {L 0.3 for overdrive at ss -40 C} 5060 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1420 0 0 {name=MCAP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1390 0 1 {name=l256 lab=bap}
C {lab_pin.sym} 5080 1420 0 0 {name=l257 lab=CON2}
C {lab_pin.sym} 5120 1450 0 1 {name=l258 lab=cmc}
C {lab_pin.sym} 5120 1420 0 1 {name=l259 lab=VSS}
T {L 0.3 for overdrive at ss -40 C} 5060 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 540 0 0 {name=CAN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5400 510 0 1 {name=l260 lab=aan}
C {lab_pin.sym} 5400 570 0 1 {name=l261 lab=ban}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 760 0 0 {name=MVAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 730 0 1 {name=l262 lab=aan}
C {lab_pin.sym} 5380 760 0 0 {name=l263 lab=REF1}
C {lab_pin.sym} 5420 790 0 1 {name=l264 lab=VCM}
C {lab_pin.sym} 5420 760 0 1 {name=l265 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 980 0 0 {name=MBAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 950 0 1 {name=l266 lab=ban}
C {lab_pin.sym} 5380 980 0 0 {name=l267 lab=REF1}
C {lab_pin.sym} 5420 1010 0 1 {name=l268 lab=vbn}
C {lab_pin.sym} 5420 980 0 1 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1200 0 0 {name=MOAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 1 {name=l270 lab=aan}
C {lab_pin.sym} 5380 1200 0 0 {name=l271 lab=CON2}
C {lab_pin.sym} 5420 1230 0 1 {name=l272 lab=OUTN}
C {lab_pin.sym} 5420 1200 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1420 0 0 {name=MCAN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1390 0 1 {name=l274 lab=ban}
C {lab_pin.sym} 5380 1420 0 0 {name=l275 lab=CON2}
C {lab_pin.sym} 5420 1450 0 1 {name=l276 lab=cmc}
C {lab_pin.sym} 5420 1420 0 1 {name=l277 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5700 540 0 0 {name=CBP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5700 510 0 1 {name=l278 lab=abp}
C {lab_pin.sym} 5700 570 0 1 {name=l279 lab=bbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 760 0 0 {name=MVBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 730 0 1 {name=l280 lab=abp}
C {lab_pin.sym} 5680 760 0 0 {name=l281 lab=REF2}
C {lab_pin.sym} 5720 790 0 1 {name=l282 lab=VCM}
C {lab_pin.sym} 5720 760 0 1 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 980 0 0 {name=MBBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 950 0 1 {name=l284 lab=bbp}
C {lab_pin.sym} 5680 980 0 0 {name=l285 lab=REF2}
C {lab_pin.sym} 5720 1010 0 1 {name=l286 lab=vbn}
C {lab_pin.sym} 5720 980 0 1 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1200 0 0 {name=MOBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 1170 0 1 {name=l288 lab=abp}
C {lab_pin.sym} 5680 1200 0 0 {name=l289 lab=CON1}
C {lab_pin.sym} 5720 1230 0 1 {name=l290 lab=OUTP}
C {lab_pin.sym} 5720 1200 0 1 {name=l291 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1420 0 0 {name=MCBP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 1390 0 1 {name=l292 lab=bbp}
C {lab_pin.sym} 5680 1420 0 0 {name=l293 lab=CON1}
C {lab_pin.sym} 5720 1450 0 1 {name=l294 lab=cmc}
C {lab_pin.sym} 5720 1420 0 1 {name=l295 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6000 540 0 0 {name=CBN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 510 0 1 {name=l296 lab=abn}
C {lab_pin.sym} 6000 570 0 1 {name=l297 lab=bbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 760 0 0 {name=MVBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 730 0 1 {name=l298 lab=abn}
C {lab_pin.sym} 5980 760 0 0 {name=l299 lab=REF2}
C {lab_pin.sym} 6020 790 0 1 {name=l300 lab=VCM}
C {lab_pin.sym} 6020 760 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 980 0 0 {name=MBBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 950 0 1 {name=l302 lab=bbn}
C {lab_pin.sym} 5980 980 0 0 {name=l303 lab=REF2}
C {lab_pin.sym} 6020 1010 0 1 {name=l304 lab=vbn}
C {lab_pin.sym} 6020 980 0 1 {name=l305 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1200 0 0 {name=MOBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 1 {name=l306 lab=abn}
C {lab_pin.sym} 5980 1200 0 0 {name=l307 lab=CON1}
C {lab_pin.sym} 6020 1230 0 1 {name=l308 lab=OUTN}
C {lab_pin.sym} 6020 1200 0 1 {name=l309 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1420 0 0 {name=MCBN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1390 0 1 {name=l310 lab=bbn}
C {lab_pin.sym} 5980 1420 0 0 {name=l311 lab=CON1}
C {lab_pin.sym} 6020 1450 0 1 {name=l312 lab=cmc}
C {lab_pin.sym} 6020 1420 0 1 {name=l313 lab=VSS}
