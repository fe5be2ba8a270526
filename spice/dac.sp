* ------------------------------------------------------------------------------
* dac.sp    feedback DAC: drawn core and schematic drivers
* ------------------------------------------------------------------------------
.subckt dac VDDD VSSD VREFP VREFN VCMI B0 B1 B2 B3 PH2 PH1D OUTP OUTN

xdrivers VDDD VSSD B0 B1 B2 B3 PH2 PH1D
+ gpa_p0 gpb_p0 gna_p0 gnb_p0 gpa_n0 gpb_n0 gna_n0 gnb_n0
+ gpa_p1 gpb_p1 gna_p1 gnb_p1 gpa_n1 gpb_n1 gna_n1 gnb_n1
+ gpa_p2 gpb_p2 gna_p2 gnb_p2 gpa_n2 gpb_n2 gna_n2 gnb_n2
+ gpa_p3 gpb_p3 gna_p3 gnb_p3 gpa_n3 gpb_n3 gna_n3 gnb_n3
+ dac_drivers

xcore VDDD VSSD VREFP VREFN VCMI PH2 PH1D OUTP OUTN
+ gpa_p0 gpb_p0 gna_p0 gnb_p0 gpa_n0 gpb_n0 gna_n0 gnb_n0
+ gpa_p1 gpb_p1 gna_p1 gnb_p1 gpa_n1 gpb_n1 gna_n1 gnb_n1
+ gpa_p2 gpb_p2 gna_p2 gnb_p2 gpa_n2 gpb_n2 gna_n2 gnb_n2
+ gpa_p3 gpb_p3 gna_p3 gnb_p3 gpa_n3 gpb_n3 gna_n3 gnb_n3
+ dac_core

.ends dac
