dac bench: bit weights and full-scale charge of the feedback DAC
* ------------------------------------------------------------------------------
* dac.sp    bit weights and full-scale charge of the DAC
* ------------------------------------------------------------------------------
.include ../spice/dac.sp

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
Vddd   vddd      0  {vddd}
Vrefp  vrefp_s   0  0.90
Rrefp  vrefp_s   vrefp  10
Vrefn  vrefn_s   0  0.10
Rrefn  vrefn_s   vrefn  10
Vcmi   vcmi_s    0  0.25
Rcmi   vcmi_s    vcmi   10

* ------------------------------------------------------------------------------
* Phases and code
* ------------------------------------------------------------------------------
* One clock is 62.5 ns: PH2 from 0 to 29 ns, PH1D from 34 to 60.3 ns. The code
* moves 4 ns after PH2 falls and steps through 0, 1, 2, 4, 8 and 15.
Vph2   ph2_s     0  pulse({vddd} 0 29n 0.3n 0.3n 32.9n 62.5n)
Rph2   ph2_s     ph2    50
Vph1d  ph1d_s    0  pulse(0 {vddd} 34n 0.3n 0.3n 26n 62.5n)
Rph1d  ph1d_s    ph1d   50

Vb0    b0_s  0  pwl(0 0  95.5n 0  95.8n {vddd}  158n {vddd}  158.3n 0
+                 345.5n 0  345.8n {vddd})
Vb1    b1_s  0  pwl(0 0  158n 0  158.3n {vddd}  220.5n {vddd}  220.8n 0
+                 345.5n 0  345.8n {vddd})
Vb2    b2_s  0  pwl(0 0  220.5n 0  220.8n {vddd}  283n {vddd}  283.3n 0
+                 345.5n 0  345.8n {vddd})
Vb3    b3_s  0  pwl(0 0  283n 0  283.3n {vddd})
Rb0    b0_s  b0  50
Rb1    b1_s  b1  50
Rb2    b2_s  b2  50
Rb3    b3_s  b3  50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdac   vddd 0 vrefp vrefn vcmi b0 b1 b2 b3 ph2 ph1d sump sumn  dac

* ------------------------------------------------------------------------------
* Charge meters
* ------------------------------------------------------------------------------
* Each summing node is held at 0.25 V by an ideal high-gain amplifier around
* 1 pF. These are the instrument, not part of the IP.
Vhold  hold  0  0.25
Eintp  outp  0  hold sump  1e6
Cintp  sump  outp  1p
Rintp  sump  outp  1e12
Eintn  outn  0  hold sumn  1e6
Cintn  sumn  outn  1p
Rintn  sumn  outn  1e12

* Integrator 1 input branch at full scale: 1.2 pF sampling 0.2 V
Vin    in_s  0  pwl(0 0.25  40n 0.25  40.3n 0.45)
Rin    in_s  in  50
Xcin   sumq  in  cap_cmim w=28.28e-6 l=28.28e-6
Eintq  outq  0  hold sumq  1e6
Cintq  sumq  outq  1p
Rintq  sumq  outq  1e12

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(outq)
tran 0.1n 375n
linearize v(outp) v(outn) v(outq)

* meter steps across PH1D, one clock per code (indices count 0.1 ns samples)
let dp = vector(6)
let dn = vector(6)
let k = 0
while k < 6
  let first = 338 + 625 * k
  let last = 600 + 625 * k
  let dp[k] = v(outp)[last] - v(outp)[first]
  let dn[k] = v(outn)[last] - v(outn)[first]
  let k = k + 1
end

* meter steps for the weights, the input branch at full scale, and the
* code-15 step 15 ns after PH1D
let input_step = v(outq)[600] - v(outq)[350]
let late_step = v(outp)[3615] - v(outp)[3725]
echo "$&dp" > dac_steps.txt
echo "$&dn" >> dac_steps.txt
echo "$&input_step $&late_step" >> dac_steps.txt
.endc

.end
