* MSB channel

.subckt channel VIN VCM IN_U IN_D ATOP TRACK TIE UP1 DN1 UP0 DN0 T4 T3 T2 T1 T0 APPLY HALF CLK CEN HRST SH SU SD
+ ARST U3 U2 U1 U0 D3 D2 D1 D0 OUTP OUTN VREF1 VREF2 VDD VSS

* input and mid-scale replica samplers
xsample VIN TOP TRACK VDD VSS sampler
xtie VCM TOP TIE VDD VSS sampler

xarray TOP UP1 DN1 UP0 DN0 VREF1 VDD VSS msb_array
xclock CLK CEN CLKC VDD VSS clock_driver
xslice TOP IN_U IN_D ATOP T4 T3 T2 T1 T0 APPLY HALF CLKC HRST SH SU SD ARST U3 U2 U1 U0 D3 D2 D1 D0
+ OUTP OUTN VCM VREF2 VDD VSS slice
.ends channel
