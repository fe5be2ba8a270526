* ------------------------------------------------------------------------------
* integrator3.sp    observation integrator and quantizer input sum
* ------------------------------------------------------------------------------
* y = x3 + x1 + u, x3 += -x1/2 + x2/2 - u/4, in levels of 12.5 mV a side.

.subckt integrator3 VDD VSS VDDD VSSD VCMI VCM INP INN X1P X1N X2P X2N YP YN
+ PH1 PH1E PH2 RST CON1 CON2 REF1 REF2 DSIGN DAMP0 DAMP1 DAMP2 IB
xota VDD VSS sump sumn YP YN VCM IB CON1 CON2 REF1 REF2 RST ota23
xbr VDDD VSSD VSS VCMI VCM INP INN X1P X1N X2P X2N sump sumn YP YN PH1 PH1E PH2 RST
+ DSIGN DAMP0 DAMP1 DAMP2 int3_sc
.ends integrator3
