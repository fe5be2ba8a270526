* ota_noise: noise of ota1 and ota23 in their integrating networks
* ------------------------------------------------------------------------------
* ota_noise.sp    OTA noise referred to each integrator's input branch
* ------------------------------------------------------------------------------

* square cap_cmim side for a capacitance (1.5 fF/um2 plus 40 aF/um of edge)
.func side(c) {(sqrt(2.56e-20 + 6e-3*c) - 1.6e-10)/3e-3}

* .noise is wrong under KLU
.option sparse

* ------------------------------------------------------------------------------
* Integrating network
* ------------------------------------------------------------------------------
* The branch that the noise is referred to (cs) is driven from ip and in, the
* other sampled branches (cx) are grounded as at the end of the phase. rf and
* rg only hold the DC of the summing nodes, which the switches set in the
* modulator, so they are noiseless. Their noise current, integrated on Cf,
* otherwise rose as 1/f2 and made half of the output noise at 10 to 40 kHz.

.subckt network op on sp sn ip in vcmi cf=1p cs=1p cx=1p cl=1p
xfp  op sn cap_cmim   w={side(cf)} l={side(cf)}
xfn  on sp cap_cmim   w={side(cf)} l={side(cf)}
xsp  sp ip cap_cmim   w={side(cs)} l={side(cs)}
xsn  sn in cap_cmim   w={side(cs)} l={side(cs)}
xxp  sp 0  cap_cmim   w={side(cx)} l={side(cx)}
xxn  sn 0  cap_cmim   w={side(cx)} l={side(cx)}
xlp  op 0  cap_cmim   w={side(cl)} l={side(cl)}
xln  on 0  cap_cmim   w={side(cl)} l={side(cl)}
xwsp sp 0  cparasitic C=50f
xwsn sn 0  cparasitic C=50f
xwop op 0  cparasitic C=30f
xwon on 0  cparasitic C=30f
rfp  op sn 10g noisy=0
rfn  on sp 10g noisy=0
rgp  sp vcmi 100meg noisy=0
rgn  sn vcmi 100meg noisy=0
.ends

* Differential drive from one source, which .noise needs as its reference
.subckt drive ip in vcmi vin
ep ip vcmi vin 0 0.5
en in vcmi vin 0 -0.5
.ends

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vhigh high0 0 {vddd}
rhigh high0 high 50
rlow  low 0 50
vvcm  vcm0 0 0.30
rvcm  vcm0 vcm 50
rrst  rst 0 50
vvcmi vcmi 0 0.25

xbias vdd 0 b1 b2 b3 bias

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* Each OTA integrates as in the loop, its CMFB held as in the first sweep of
* the ota_loop deck. bh and rh put cmc where the SC refresh settles.

* ota1 in integrator 1, referred to the input branch Cs1
v1 v1 0 dc 0 ac 1
xd1 i1p i1n vcmi v1 drive
x1  vdd 0 s1p s1n o1p o1n vcm b1 high low high low rst ota1
xn1 o1p o1n s1p s1n i1p i1n vcmi network cf=1.0p cs=1.2p cx={0.8p+0.6p} cl={1.0p+0.4p+0.8p}
bh1 h1 0 v = (v(o1p) + v(o1n))/2 - v(vcm) + v(x1.vbn)
rh1 h1 x1.cmc 10meg
ck1 x1.cmc 0 1

* ota23 in integrator 2, referred to its sampling branch Cs2
v2 v2 0 dc 0 ac 1
xd2 i2p i2n vcmi v2 drive
x2  vdd 0 s2p s2n o2p o2n vcm b2 low high low high rst ota23
xn2 o2p o2n s2p s2n i2p i2n vcmi network cf=0.4p cs=1.0p cx=1f cl={0.8p+0.15p}
bh2 h2 0 v = (v(o2p) + v(o2n))/2 - v(vcm) + v(x2.vbn)
rh2 h2 x2.cmc 10meg
ck2 x2.cmc 0 1

* ota23 in integrator 3, referred to its c1 branch
v3 v3 0 dc 0 ac 1
xd3 i3p i3n vcmi v3 drive
x3  vdd 0 s3p s3n o3p o3n vcm b3 low high low high rst ota23
xn3 o3p o3n s3p s3n i3p i3n vcmi network cf=1.0p cs=0.4p cx={0.15p+0.25p+0.8p+0.95p} cl=0.4p
bh3 h3 0 v = (v(o3p) + v(o3n))/2 - v(vcm) + v(x3.vbn)
rh3 h3 x3.cmc 10meg
ck3 x3.cmc 0 1

* rppd of the bias cell's size, for its thermal noise against 4kTR
vr vr 0 dc 0.3 ac 1
xr vr rq 0 rppd w=1e-6 l=29.2e-6 m=1 b=0
rq rq 0 1g

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each stage writes its input-referred and output noise densities over the
* signal band (3.95 to 4.05 MHz), the calibration band (100 Hz to 10 kHz) and
* 1 kHz to 1 GHz, which the clocked stage folds into the first Nyquist band.
* The reader integrates them, because inoise_total came out NaN on every
* run after the first.

.control
set num_threads=1
set sqrnoise

foreach stage 1 2 3
  noise v(o{$stage}p, o{$stage}n) v{$stage} lin 21 3.95meg 4.05meg
  setplot previous
  wrdata noise_band_{$stage}.dat inoise_spectrum onoise_spectrum
  noise v(o{$stage}p, o{$stage}n) v{$stage} dec 10 100 10k
  setplot previous
  wrdata noise_low_{$stage}.dat inoise_spectrum onoise_spectrum
  noise v(o{$stage}p, o{$stage}n) v{$stage} dec 10 1k 1g
  setplot previous
  wrdata noise_wide_{$stage}.dat inoise_spectrum onoise_spectrum
end

noise v(rq) vr lin 3 1k 1meg
setplot previous
let rppd_density = onoise_spectrum[1]
echo "rppd_noise_v2_hz = $&rppd_density"
op
let rppd_ohm = (v(vr) - v(rq))/(-i(vr))
echo "rppd_ohm = $&rppd_ohm"
.endc

.end
