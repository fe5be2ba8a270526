bias bench: start-up of the bias cell on 1 us and 100 us supply ramps
* ------------------------------------------------------------------------------
* bias.sp    start-up and output currents of the bias cell
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply ramp and device under test
* ------------------------------------------------------------------------------
.param tramp = 1u
Vdd    vdd  0  pwl(0 0  {tramp} {vdd})

Xbias  vdd 0 ib1 ib2 ib3  bias

* ------------------------------------------------------------------------------
* OTA reference diodes
* ------------------------------------------------------------------------------
Vib1   d1  ib1  0
Vib2   d2  ib2  0
Vib3   d3  ib3  0
Xd1    d1  d1  vdd vdd  sg13_lv_pmos w=20u l=0.5u ng=4
Xd2    d2  d2  vdd vdd  sg13_lv_pmos w=20u l=0.5u ng=4
Xd3    d3  d3  vdd vdd  sg13_lv_pmos w=20u l=0.5u ng=4

* ------------------------------------------------------------------------------
* Ramps and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vdd i(vdd) i(vib1) i(vib2) i(vib3)

let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let r = 0
while r < 2
  let ramp = ramps[r]
  let finish = ramp + 20e-6
  alterparam tramp = $&ramp
  reset
  tran 10n $&finish

  * last sample outside 2 % of the final current, any output, after 0.9 vdd
  let n = length(time) - 1
  let error1 = abs(i(vib1) / i(vib1)[n] - 1)
  let error2 = abs(i(vib2) / i(vib2)[n] - 1)
  let error3 = abs(i(vib3) / i(vib3)[n] - 1)
  let t90 = 0.9 * ramp
  let outside = (error1 gt 0.02) or (error2 gt 0.02) or (error3 gt 0.02)
  let late = vecmax(outside * (time gt t90) * time)
  let start_us = 1e6 * (late gt t90) * abs(late - t90) + 0
  echo "start_us = $&start_us"

  if r = 0
    let ib1_ua = 1e6 * i(vib1)[n]
    let ib2_ua = 1e6 * i(vib2)[n]
    let ib3_ua = 1e6 * i(vib3)[n]
    let power_uw = -1e6 * vdd[n] * i(vdd)[n]
    echo "ib1_ua = $&ib1_ua"
    echo "ib2_ua = $&ib2_ua"
    echo "ib3_ua = $&ib3_ua"
    echo "power_uw = $&power_uw"
  end
  let r = r + 1
end
.endc

.end
