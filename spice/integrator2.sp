* ------------------------------------------------------------------------------
* integrator2.sp    second integrator of the resonator
* ------------------------------------------------------------------------------
* x2 += x1, in levels of 40 mV a side.

.subckt integrator2 VDD VSS VCMI VCM X1P X1N X2P X2N PH1 PH1E PH2 RST
+ CON1 CON2 REF1 REF2 IB
xota VDD VSS sump sumn X2P X2N VCM IB CON1 CON2 REF1 REF2 RST ota23
xbr VSS VCMI VCM X1P X1N sump sumn X2P X2N PH1 PH1E PH2 RST int2_sc
.ends integrator2
