* ota_loop: loop gain of ota1 and ota23 in their switched-capacitor networks
* ------------------------------------------------------------------------------
* ota_loop.sp    OTA loop gain in both clock phases
* ------------------------------------------------------------------------------

* test sources of the first sweep, changed for the second
.param vinj    = 1
.param iinj    = 0
.param cground = 1

* square cap_cmim side for a capacitance (1.5 fF/um2 plus 40 aF/um of edge)
.func side(c) {(sqrt(2.56e-20 + 6e-3*c) - 1.6e-10)/3e-3}

* ------------------------------------------------------------------------------
* Integrator networks
* ------------------------------------------------------------------------------
* rf and rg only set the DC of the floating summing nodes. Gate leakage of the
* input pair reaches tens of pA, so they stay at 10 G and 100 M, which puts
* their corner below 1 kHz.

.subckt integrate op on sp sn vcmi cf=1p cs=1p cl=1p
xfp  op sn cap_cmim   w={side(cf)} l={side(cf)}
xfn  on sp cap_cmim   w={side(cf)} l={side(cf)}
xsp  sp 0  cap_cmim   w={side(cs)} l={side(cs)}
xsn  sn 0  cap_cmim   w={side(cs)} l={side(cs)}
xlp  op 0  cap_cmim   w={side(cl)} l={side(cl)}
xln  on 0  cap_cmim   w={side(cl)} l={side(cl)}
xwsp sp 0  cparasitic C=50f
xwsn sn 0  cparasitic C=50f
xwop op 0  cparasitic C=30f
xwon on 0  cparasitic C=30f
rfp  op sn 10g
rfn  on sp 10g
rgp  sp vcmi 100meg
rgn  sn vcmi 100meg
.ends

.subckt hold op on sp sn vcmi cf=1p cl=1p
xfp  op sn cap_cmim   w={side(cf)} l={side(cf)}
xfn  on sp cap_cmim   w={side(cf)} l={side(cf)}
xlp  op 0  cap_cmim   w={side(cl)} l={side(cl)}
xln  on 0  cap_cmim   w={side(cl)} l={side(cl)}
xwsp sp 0  cparasitic C=50f
xwsn sn 0  cparasitic C=50f
xwop op 0  cparasitic C=30f
xwon on 0  cparasitic C=30f
rfp  op sn 10g
rfn  on sp 10g
rgp  sp vcmi 100meg
rgn  sn vcmi 100meg
.ends

* Probe between the OTA outputs (dp, dn) and the network (np, nn): series
* voltage or shunt current for the differential loop, and a common-mode test
* current of 1 A in all
.subckt probe dp dn np nn vinj=0 iinj=0
vp  dp np dc 0 ac {vinj/2}
vn  dn nn dc 0 ac {vinj/2} 180
ip  0 np dc 0 ac {iinj/2}
in  0 nn dc 0 ac {iinj/2} 180
icp 0 dp dc 0 ac 0.5
icn 0 dn dc 0 ac 0.5
.ends

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd1  vdd1 0 {vdd}
vdd2  vdd2 0 {vdd}
vdd   vdd  0 {vdd}
vhigh high0 0 {vddd}
rhigh high0 high 50
rlow  low 0 50
vvcm  vcm0 0 0.30
rvcm  vcm0 vcm 50
rrst  rst 0 50
vvcmi vcmi 0 0.25

* Each stage takes its IB from its own output of a bias cell, as in the
* modulator, so the OTAs see the bias cell's corner spread. One cell serves the
* integrating instances and one the holding ones, and every output is used.
xbiasa vdd 0 b1a b2a b3a bias
xbiasb vdd 0 b1b b2b b3b bias

* ------------------------------------------------------------------------------
* Stages and phases
* ------------------------------------------------------------------------------
* The CMFB control node cmc has no DC path, so bh and rh hold it at the level
* where the SC refresh settles (sense capacitors charged to VCM less the
* reference vbn) through 10 M, which is open above 100 kHz. ck grounds cmc
* in the first sweep to hold the CMFB. cmc carries no differential signal, so
* this leaves the differential loop as it is.

* ota1, integrating in phase 1
x1a  vdd1 0 s1ap s1an o1ap o1an vcm b1a high low high low rst ota1
xp1a o1ap o1an n1ap n1an probe vinj={vinj} iinj={iinj}
xn1a n1ap n1an s1ap s1an vcmi integrate cf=1.0p cs={1.2p+0.8p+0.6p} cl={1.0p+0.4p+0.8p}
bh1a h1a 0 v = (v(o1ap) + v(o1an))/2 - v(vcm) + v(x1a.vbn)
rh1a h1a x1a.cmc 10meg
ck1a x1a.cmc 0 {cground}

* ota1, holding in phase 2
x1b  vdd 0 s1bp s1bn o1bp o1bn vcm b1b low high low high rst ota1
xp1b o1bp o1bn n1bp n1bn probe vinj={vinj} iinj={iinj}
xn1b n1bp n1bn s1bp s1bn vcmi hold cf=1.0p cl=0.8p
bh1b h1b 0 v = (v(o1bp) + v(o1bn))/2 - v(vcm) + v(x1b.vbn)
rh1b h1b x1b.cmc 10meg
ck1b x1b.cmc 0 {cground}

* ota23 as integrator 2, integrating in phase 2
x2a  vdd2 0 s2ap s2an o2ap o2an vcm b2a low high low high rst ota23
xp2a o2ap o2an n2ap n2an probe vinj={vinj} iinj={iinj}
xn2a n2ap n2an s2ap s2an vcmi integrate cf=0.4p cs=1.0p cl={0.8p+0.15p}
bh2a h2a 0 v = (v(o2ap) + v(o2an))/2 - v(vcm) + v(x2a.vbn)
rh2a h2a x2a.cmc 10meg
ck2a x2a.cmc 0 {cground}

* ota23 as integrator 2, holding in phase 1
x2b  vdd 0 s2bp s2bn o2bp o2bn vcm b2b high low high low rst ota23
xp2b o2bp o2bn n2bp n2bn probe vinj={vinj} iinj={iinj}
xn2b n2bp n2bn s2bp s2bn vcmi hold cf=0.4p cl=0.15p
bh2b h2b 0 v = (v(o2bp) + v(o2bn))/2 - v(vcm) + v(x2b.vbn)
rh2b h2b x2b.cmc 10meg
ck2b x2b.cmc 0 {cground}

* ota23 as integrator 3, integrating in phase 2
x3a  vdd 0 s3ap s3an o3ap o3an vcm b3a low high low high rst ota23
xp3a o3ap o3an n3ap n3an probe vinj={vinj} iinj={iinj}
xn3a n3ap n3an s3ap s3an vcmi integrate cf=1.0p cs={0.4p+0.15p+0.25p+0.8p+0.95p} cl=0.4p
bh3a h3a 0 v = (v(o3ap) + v(o3an))/2 - v(vcm) + v(x3a.vbn)
rh3a h3a x3a.cmc 10meg
ck3a x3a.cmc 0 {cground}

* ota23 as integrator 3, holding in phase 1 (d and feedforward stay on)
x3b  vdd 0 s3bp s3bn o3bp o3bn vcm b3b high low high low rst ota23
xp3b o3bp o3bn n3bp n3bn probe vinj={vinj} iinj={iinj}
xn3b n3bp n3bn s3bp s3bn vcmi integrate cf=1.0p cs={0.8p+0.95p} cl=0.4p
bh3b h3b 0 v = (v(o3bp) + v(o3bn))/2 - v(vcm) + v(x3b.vbn)
rh3b h3b x3b.cmc 10meg
ck3b x3b.cmc 0 {cground}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The first sweep injects the test voltage and holds the CMFB, the second
* injects the test current and frees it. The differential loop gain follows
* Middlebrook's double injection at the outputs:
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* The CMFB capacitors sit inside the cell, so no pin breaks the common-mode
* loop. Its gain follows Blackman's relation at the outputs instead, from the
* common-mode impedance with the CMFB live and with cmc held:
*   Tcm = Zoff/Zon - 1

.control
set num_threads=1

op
let power_ota1  = -1e6*v(vdd1)*i(vdd1)
let power_ota23 = -1e6*v(vdd2)*i(vdd2)
echo "ota1_power_uw = $&power_ota1"
echo "ota23_power_uw = $&power_ota23"

ac dec 20 10 10g
alterparam vinj=0
alterparam iinj=1
alterparam cground=0
reset
ac dec 20 10 10g

foreach case 1a 1b 2a 2b 3a 3b

  * ota gain and the two injection ratios
  let vout = ac1.v(o{$case}p) - ac1.v(o{$case}n)
  let gain = vout/(ac1.v(s{$case}p) - ac1.v(s{$case}n))
  let tv   = -vout/(ac1.v(n{$case}p) - ac1.v(n{$case}n))
  let isense = i(v.xp{$case}.vp) - i(v.xp{$case}.vn)
  let ti   = -isense/(1 + isense)
  let tdm  = (tv*ti - 1)/(tv + ti + 2)
  let tcm  = (ac1.v(o{$case}p) + ac1.v(o{$case}n))/(v(o{$case}p) + v(o{$case}n)) - 1

  let dc_gain = db(gain[0])
  let gbw = mag(gain[100])*frequency[100]/1e6
  echo "ota_case $case"
  echo "dc_gain_db = $&dc_gain"
  echo "gbw_mhz = $&gbw"

  * unity crossings, interpolated in log magnitude
  let which = 0
  foreach loop tdm tcm
    let mag   = mag($loop)
    let phase = 180/pi*cph($loop)
    let n = length(mag)
    let k = 0
    while k < n - 2
      if mag[k+1] < 1
        break
      end
      let k = k + 1
    end
    let x = ln(mag[k])/(ln(mag[k]) - ln(mag[k+1]))
    let fu = real(frequency[k]*(frequency[k+1]/frequency[k])^x)/1e6
    let margin = real(180 + phase[k] + x*(phase[k+1] - phase[k]))
    let margin = margin - 360*floor((margin + 180)/360)
    if which = 0
      echo "loop_ugf_mhz = $&fu"
      echo "phase_margin_deg = $&margin"
    else
      echo "cm_ugf_mhz = $&fu"
      echo "cm_phase_margin_deg = $&margin"
    end
    let which = which + 1
  end
end
.endc

.end
