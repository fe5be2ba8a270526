* ------------------------------------------------------------------------------
* dorcal.sp    Dorcal bandpass delta-sigma modulator, top cell
* ------------------------------------------------------------------------------
* Needs integrator1.sp, integrator2.sp, integrator3.sp and quantizer.sp.

.subckt dorcal VDD VSS VDDD VSSD INP INN VREFP VREFN VCM VCMI VQP VQN CLK RSTN
+ DSIGN DAMP0 DAMP1 DAMP2 D0 D1 D2 D3

* bias and clock phases
xbias VDD VSS ib1 ib2 ib3 bias
xclk VDDD VSSD CLK RSTN ph1 ph1e ph1d ph2 ph2e latch rst con1 con2 ref1 ref2
+ clockgen

* loop filter
xi1 VDD VSS VDDD VSSD VCMI VCM VREFP VREFN INP INN x2p x2n x1p x1n b0 b1 b2 b3
+ ph2 ph1d ph2e rst con1 con2 ref1 ref2 ib1 integrator1
xi2 VDD VSS VCMI VCM x1p x1n x2p x2n ph1 ph1e ph2 rst con1 con2 ref1 ref2 ib2
+ integrator2
xi3 VDD VSS VDDD VSSD VCMI VCM INP INN x1p x1n x2p x2n yp yn ph1 ph1e ph2 rst
+ con1 con2 ref1 ref2 DSIGN DAMP0 DAMP1 DAMP2 ib3 integrator3

* flash and code outputs
xq VDD VSS VDDD VSSD yp yn VQP VQN latch rst b0 b1 b2 b3 quantizer
xo0 D0 b0 VDDD VSSD sg13g2_buf_2
xo1 D1 b1 VDDD VSSD sg13g2_buf_2
xo2 D2 b2 VDDD VSSD sg13g2_buf_2
xo3 D3 b3 VDDD VSSD sg13g2_buf_2

* wiring of the loop filter outputs
xw1p x1p VSS cparasitic C=40f
xw1n x1n VSS cparasitic C=40f
xw2p x2p VSS cparasitic C=40f
xw2n x2n VSS cparasitic C=40f
.ends dorcal
