* Comparator slice

.subckt slice INP IN_U IN_D ATOP T4 T3 T2 T1 T0 APPLY HALF CLKC HRST SH SU SD ARST U3 U2 U1 U0 D3 D2 D1 D0
+ OUTP OUTN VCM VREF2 VDD VSS
xtrim INP T4 T3 T2 T1 T0 APPLY HALF VREF2 VDD VSS trim_bank
xcomp GATEP INN CLKC OUTP OUTN VDD VSS comparator
xhold H HRST VCM VDD VSS hold
xmux INN H IN_U IN_D SH SU SD VCM VDD VSS mux

* The mux's conducting branch between TOP and the comparator's INP. The kickback
* then meets the same resistance and local capacitance on both gates; without it
* INN's small node behind the mux took about 20 mV more kick than INP.
xmatch GATEP INP VCM VDD VSS gate_match

xaux ATOP ARST U3 U2 U1 U0 D3 D2 D1 D0 VCM VREF2 VDD VSS aux_array
.ends slice
