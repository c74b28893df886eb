Mid-scale divider accuracy, settling and power-down current

* feed references through 10 ohm and 1 nH
vref1_src ref1_src 0 {vref1}
rref1 ref1_src ref1_mid 10
lref1 ref1_mid vref1 1n
vref2_src ref2_src 0 {vref2}
rref2 ref2_src ref2_mid 10
lref2 ref2_mid vref2 1n

* hold EN low, then raise it
ven en_src 0 pwl 0 0 300n 0 300.1n {vdd}
ren en_src en 50

xref vref1 vref2 en vcm 0 reference
cload vcm 0 4.5p

.control
set num_threads=1
tran 100p 800n

* average reference current with EN low
meas tran i_ref1_off avg i(vref1_src) from=200n to=290n
meas tran i_ref2_off avg i(vref2_src) from=200n to=290n
let idd_off = -(i_ref1_off + i_ref2_off) * 1e9
echo "idd_off_na = $&idd_off"

* compare VCM with half the VREF1 pin
meas tran vcm_end find v(vcm) at=790n
meas tran vref1_end find v(vref1) at=790n
let error = (vcm_end - vref1_end / 2) * 1000
echo "vcm_v = $&vcm_end"
echo "vcm_error_mv = $&error"

* time the 63% point after EN rises
meas tran vcm_start find v(vcm) at=300n
let target = vcm_start - 0.632 * (vcm_start - vcm_end)
meas tran t_63 when v(vcm)=$&target fall=1 from=300n
let tau = (t_63 - 300n) * 1e9
echo "tau_ns = $&tau"

* average divider current with EN high
meas tran i_ref1_on avg i(vref1_src) from=700n to=790n
let idd_on = -i_ref1_on * 1e6
echo "idd_on_ua = $&idd_on"
.endc

.end
