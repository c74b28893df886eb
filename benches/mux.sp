Multiplexer on-resistance, charge sharing and port capacitance

.param vcm = 0.5
.param step = 10m

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}

* drive selects through kit buffers
vlow low 0 0
vhigh high 0 {vdd}
xbuf_low low vss vss vdd vdd sel_low sky130_fd_sc_hd__buf_2
xbuf_high high vss vss vdd vdd sel_high sky130_fd_sc_hd__buf_2

* hold 5 mV across branch H
vr_in1 rin1 0 0.375
vr_out1 rout1 0 0.380
xr1 rout1 rin1 vcm vcm sel_high sel_low sel_low vcm vdd vss mux
vr_in2 rin2 0 0.5
vr_out2 rout2 0 0.505
xr2 rout2 rin2 vcm vcm sel_high sel_low sel_low vcm vdd vss mux
vr_in3 rin3 0 0.625
vr_out3 rout3 0 0.630
xr3 rout3 rin3 vcm vcm sel_high sel_low sel_low vcm vdd vss mux

* swap H for U at one edge, comparator gate on OUT
vsel_h sh_logic 0 pwl 0 {vdd} 5n {vdd} 5.1n 0
vsel_u su_logic 0 pwl 0 0 5n 0 5.1n {vdd}
xbuf_h sh_logic vss vss vdd vdd sh sky130_fd_sc_hd__buf_2
xbuf_u su_logic vss vss vdd vdd su sky130_fd_sc_hd__buf_2

* share VCM + 10 mV into a node at VCM
xs1 out1 h1 u1 d1 sh su sel_low vcm vdd vss mux
ch1 h1 0 800f
cu1 u1 0 800f
cd1 d1 0 800f
cgate1 out1 0 20f

* repeat from VCM for the injection alone
xs2 out2 h2 u2 d2 sh su sel_low vcm vdd vss mux
ch2 h2 0 800f
cu2 u2 0 800f
cd2 d2 0 800f
cgate2 out2 0 20f

.ic v(h1)={vcm + step} v(out1)={vcm + step} v(u1)={vcm} v(d1)={vcm}
.ic v(h2)={vcm} v(out2)={vcm} v(u2)={vcm} v(d2)={vcm}

* drive each port alone, branches off and U on
vc_h ch 0 dc {vcm} ac 1
xc1 vcm ch vcm vcm sel_low sel_low sel_low vcm vdd vss mux
vc_u cu 0 dc {vcm} ac 1
xc2 vcm vcm cu vcm sel_low sel_low sel_low vcm vdd vss mux
vc_d cd 0 dc {vcm} ac 1
xc3 vcm vcm vcm cd sel_low sel_low sel_low vcm vdd vss mux
vc_out cout 0 dc {vcm} ac 1
xc4 cout vcm vcm vcm sel_low sel_low sel_low vcm vdd vss mux
vc_uon cuon 0 dc {vcm} ac 1
xc5 open vcm cuon vcm sel_low sel_high sel_low vcm vdd vss mux

.control
set num_threads=1

* measure port capacitance at 10 MHz
ac lin 1 10meg 10meg
let c_in_h = abs(imag(i(vc_h))) / (2 * pi * 10meg) * 1e15
let c_in_u = abs(imag(i(vc_u))) / (2 * pi * 10meg) * 1e15
let c_in_d = abs(imag(i(vc_d))) / (2 * pi * 10meg) * 1e15
let c_out = abs(imag(i(vc_out))) / (2 * pi * 10meg) * 1e15
let c_in_u_on = abs(imag(i(vc_uon))) / (2 * pi * 10meg) * 1e15
echo "c_in_h_off_ff = $&c_in_h"
echo "c_in_u_off_ff = $&c_in_u"
echo "c_in_d_off_ff = $&c_in_d"
echo "c_out_off_ff = $&c_out"
echo "c_in_u_on_ff = $&c_in_u_on"

* measure on-resistance over 0.375 to 0.625 V
tran 10p 12n
let ron1 = 0.005 / abs(i(vr_out1)[length(time) - 1])
let ron2 = 0.005 / abs(i(vr_out2)[length(time) - 1])
let ron3 = 0.005 / abs(i(vr_out3)[length(time) - 1])
echo "ron_0v375_ohm = $&ron1"
echo "ron_0v5_ohm = $&ron2"
echo "ron_0v625_ohm = $&ron3"
let ron_max = max(ron1, max(ron2, ron3))
let tau_800f = ron_max * 800f * 1e9
echo "ron_max_ohm = $&ron_max"
echo "tau_800f_ns = $&tau_800f"

* measure the step on the new node
meas tran u1_end find v(u1) at=12n
meas tran h1_end find v(h1) at=12n
meas tran u2_end find v(u2) at=12n
let share = (u1_end - 0.5) * 1000
let inject = (u2_end - 0.5) * 1000
let fraction = (u1_end - u2_end) / 0.01
let h_step = (h1_end - 0.51) * 1000
echo "share_step_mv = $&share"
echo "inject_step_mv = $&inject"
echo "share_fraction = $&fraction"
echo "old_node_step_mv = $&h_step"

* check that the old branch opens first
meas tran t_old_n when v(xs1.en_h)=0.5 fall=1
meas tran t_old_p when v(xs1.en_h_b)=1.3 rise=1
meas tran t_new_p when v(xs1.en_u_b)=1.3 fall=1
meas tran t_new_n when v(xs1.en_u)=0.5 rise=1
let gap = (min(t_new_p, t_new_n) - max(t_old_n, t_old_p)) * 1e12
echo "break_before_make_ps = $&gap"
.endc

.end
