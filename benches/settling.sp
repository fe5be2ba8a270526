* Dorcal settling of integrators 1 and 2 after their largest charge packets
.include ../spice/dac.sp
.include ../spice/integrator1.sp
.include ../spice/integrator2.sp
.include ../spice/integrator3.sp
.option reltol=1e-4

* The clock runs at half rate, so that each phase ends well after the output
* has settled and the value at the end of the phase is its own final value.
.param tclk=125n
.param level=26.667m

* loop filter with its bias and clock phases
xbias vdd 0 ib1 ib2 ib3 bias
xclk vddd 0 clk rstn ph1 ph1e ph1d ph2 ph2e latch rst con1 con2 ref1 ref2 clockgen
xi1 vdd 0 vddd 0 vcmi vcm vrefp vrefn inp inn x2p x2n x1p x1n b0 b0 b0 b3
+ ph2 ph1d ph2e rst con1 con2 ref1 ref2 ib1 integrator1
xi2 vdd 0 vcmi vcm x1p x1n x2p x2n ph1 ph1e ph2 rst con1 con2 ref1 ref2 ib2
+ integrator2
xi3 vdd 0 vddd 0 vcmi vcm inp inn x1p x1n x2p x2n yp yn ph1 ph1e ph2 rst
+ con1 con2 ref1 ref2 0 0 0 0 ib3 integrator3
cyp yp 0 0.4p
cyn yn 0 0.4p

* supplies and references
vdd vdd_s 0 pwl(0 0 100n {vdd})
rdd vdd_s vdd 0.5
cdd vdd 0 200p
vddd vddd_s 0 pwl(0 0 100n {vddd})
rddd vddd_s vddd 0.5
cddd vddd 0 200p
vrefp vrefp_s 0 pwl(0 0 100n 0.9)
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
vrefn vrefn_s 0 pwl(0 0 100n 0.1)
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n
vcm vcm_s 0 pwl(0 0 100n 0.3)
rcm vcm_s vcm 10
ccm vcm 0 1n
vcmi vcmi_s 0 pwl(0 0 100n 0.25)
rcmi vcmi_s vcmi 10
ccmi vcmi 0 1n

* Four quiet clocks after reset (codes 8 and 7, no input) let the common
* mode settle; then code 0 (level -15) and an input of ulev levels make x1
* step by 15 + ulev levels at the fifth PH1D after reset.
.param ulev=-5.4
.param tstep=0.905u
vinp inp_s 0 pwl(0 0.25 {tstep} 0.25 {tstep+1n} {0.25 + ulev*level/2})
vinn inn_s 0 pwl(0 0.25 {tstep} 0.25 {tstep+1n} {0.25 - ulev*level/2})
rinp inp_s inp 50
rinn inn_s inn 50
* code edges follow the step, mid-way through CLK low
vb3 b3 0 pwl(0 {vddd} {tstep-311.25n} {vddd} {tstep-310.95n} 0 {tstep-186.25n} 0 {tstep-185.95n} {vddd} {tstep-61.25n} {vddd} {tstep-60.95n} 0)
vb0 b0 0 pwl(0 0 {tstep-311.25n} 0 {tstep-310.95n} {vddd} {tstep-186.25n} {vddd} {tstep-185.95n} 0 {tstep-61.25n} 0 {tstep-60.95n} {vddd} {tstep+63.75n} {vddd} {tstep+64.05n} 0)

* clock and reset release
vclk clk_s 0 pulse(0 {vddd} {tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 0.405u 0 0.4053u {vddd})
rrstn rstn_s rstn 50

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(ph1d) v(ph1e) v(ph2) v(ph2e)
* largest packet of integrator 1, 9.6 levels
tran 0.5n 1.13u
wrdata settling1.dat v(x1p)-v(x1n) v(ph1d) v(ph1e)
* integrator 2 from x1 = 4 levels, its full output range
alterparam ulev=-11
reset
tran 0.5n 1.13u
wrdata settling2.dat v(x2p)-v(x2n) v(ph1d) v(ph2) v(ph2e)
.endc
.end
