* ------------------------------------------------------------------------------
* integrator1.sp    first integrator: OTA 1, branches and feedback DAC
* ------------------------------------------------------------------------------
* x1 += u - v - 2 x2, in DAC levels of 16 fC a side.

.subckt integrator1 VDD VSS VDDD VSSD VCMI VCM VREFP VREFN INP INN X2P X2N
+ X1P X1N B0 B1 B2 B3 PH2 PH1D PH2E RST CON1 CON2 REF1 REF2 IB

* amplifier, OUTP rises with INP
xota VDD VSS sump sumn X1P X1N VCM IB CON1 CON2 REF1 REF2 RST ota1

* input and resonator branches, Cf1 and reset
xbr VSS VCMI VCM INP INN X2P X2N sump sumn X1P X1N PH1D PH2 PH2E RST int1_sc

* DAC, P side into SUMN so that the level is subtracted
xdac VDDD VSSD VREFP VREFN VCMI B0 B1 B2 B3 PH2 PH1D sumn sump dac
.ends integrator1
