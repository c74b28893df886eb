Bootstrapped sampler start-up, pedestal and on-resistance

* ramp the supply, every node from zero
vdd vdd 0 pwl 0 0 1n {vdd}
vss vss 0 0

* pulse TRACK at the channel rate, first phase one clock in
vtrack track_logic 0 pulse 0 {vdd} 10n 100p 100p 10n 90n

* sample 0, 0.5 and 1.0 V through 50 ohm onto a 1.22 pF top plate (32 array units)
vin_p0 src_p0 0 0.0
rin_p0 src_p0 in_p0 50
xbuf_p0 track_logic vss vss vdd vdd track_p0 sky130_fd_sc_hd__buf_1
xs_p0 in_p0 out_p0 track_p0 vdd vss sampler
xload_p0 out_p0 0 sky130_fd_pr__cap_mim_m3_1 W=24.56 L=24.56 MF=1

vin_p5 src_p5 0 0.5
rin_p5 src_p5 in_p5 50
xbuf_p5 track_logic vss vss vdd vdd track_p5 sky130_fd_sc_hd__buf_1
xs_p5 in_p5 out_p5 track_p5 vdd vss sampler
xload_p5 out_p5 0 sky130_fd_pr__cap_mim_m3_1 W=24.56 L=24.56 MF=1

vin_p10 src_p10 0 1.0
rin_p10 src_p10 in_p10 50
xbuf_p10 track_logic vss vss vdd vdd track_p10 sky130_fd_sc_hd__buf_1
xs_p10 in_p10 out_p10 track_p10 vdd vss sampler
xload_p10 out_p10 0 sky130_fd_pr__cap_mim_m3_1 W=24.56 L=24.56 MF=1

* hold 5 mV across the switch for on-resistance
vr_in0 in_r0 0 0.0
vr_out0 out_r0 0 0.005
xbuf_r0 track_logic vss vss vdd vdd track_r0 sky130_fd_sc_hd__buf_1
xs_r0 in_r0 out_r0 track_r0 vdd vss sampler
vr_in1 in_r1 0 0.1
vr_out1 out_r1 0 0.105
xbuf_r1 track_logic vss vss vdd vdd track_r1 sky130_fd_sc_hd__buf_1
xs_r1 in_r1 out_r1 track_r1 vdd vss sampler
vr_in2 in_r2 0 0.2
vr_out2 out_r2 0 0.205
xbuf_r2 track_logic vss vss vdd vdd track_r2 sky130_fd_sc_hd__buf_1
xs_r2 in_r2 out_r2 track_r2 vdd vss sampler
vr_in3 in_r3 0 0.3
vr_out3 out_r3 0 0.305
xbuf_r3 track_logic vss vss vdd vdd track_r3 sky130_fd_sc_hd__buf_1
xs_r3 in_r3 out_r3 track_r3 vdd vss sampler
vr_in4 in_r4 0 0.4
vr_out4 out_r4 0 0.405
xbuf_r4 track_logic vss vss vdd vdd track_r4 sky130_fd_sc_hd__buf_1
xs_r4 in_r4 out_r4 track_r4 vdd vss sampler
vr_in5 in_r5 0 0.5
vr_out5 out_r5 0 0.505
xbuf_r5 track_logic vss vss vdd vdd track_r5 sky130_fd_sc_hd__buf_1
xs_r5 in_r5 out_r5 track_r5 vdd vss sampler
vr_in6 in_r6 0 0.6
vr_out6 out_r6 0 0.605
xbuf_r6 track_logic vss vss vdd vdd track_r6 sky130_fd_sc_hd__buf_1
xs_r6 in_r6 out_r6 track_r6 vdd vss sampler
vr_in7 in_r7 0 0.7
vr_out7 out_r7 0 0.705
xbuf_r7 track_logic vss vss vdd vdd track_r7 sky130_fd_sc_hd__buf_1
xs_r7 in_r7 out_r7 track_r7 vdd vss sampler
vr_in8 in_r8 0 0.8
vr_out8 out_r8 0 0.805
xbuf_r8 track_logic vss vss vdd vdd track_r8 sky130_fd_sc_hd__buf_1
xs_r8 in_r8 out_r8 track_r8 vdd vss sampler
vr_in9 in_r9 0 0.9
vr_out9 out_r9 0 0.905
xbuf_r9 track_logic vss vss vdd vdd track_r9 sky130_fd_sc_hd__buf_1
xs_r9 in_r9 out_r9 track_r9 vdd vss sampler
vr_in10 in_r10 0 1.0
vr_out10 out_r10 0 1.005
xbuf_r10 track_logic vss vss vdd vdd track_r10 sky130_fd_sc_hd__buf_1
xs_r10 in_r10 out_r10 track_r10 vdd vss sampler

.tran 20p 500n uic

.control
set num_threads=1
save v(in_p0) v(in_p5) v(in_p10) v(out_p0) v(out_p5) v(out_p10) v(xs_p0.g) v(xs_p5.g) v(xs_p10.g) i(vr_out0) i(vr_out1) i(vr_out2) i(vr_out3) i(vr_out4) i(vr_out5) i(vr_out6) i(vr_out7) i(vr_out8) i(vr_out9) i(vr_out10)
run

* count track phases until the gate-source voltage settles
let cycles = 5
let startup = 0
foreach name p0 p5 p10
  let vgs = vector(cycles)
  let k = 0
  while k < cycles
    let t = 10n + k * 90n + 9.5n
    meas tran vgs_at find v(xs_{$name}.g) at=$&t
    meas tran vin_at find v(in_{$name}) at=$&t
    let vgs[k] = vgs_at - vin_at
    let k = k + 1
  end
  let settled = vgs[cycles - 1]
  let n = cycles
  let k = cycles - 1
  while k >= 0
    if abs(vgs[k] - settled) <= 0.05 * settled
      let n = k + 1
    else
      break
    end
    let k = k - 1
  end
  echo "tracking vgs of $name by phase: $&vgs"
  if n > startup
    let startup = n
  end
end
echo "startup_cycles = $&startup"

* measure held value minus input after the third phase
foreach name p0 p5 p10
  meas tran held_{$name} find v(out_{$name}) at=205n
  meas tran input_{$name} find v(in_{$name}) at=205n
end
let pedestal_0v = 1000 * (held_p0 - input_p0)
let pedestal_0v5 = 1000 * (held_p5 - input_p5)
let pedestal_1v = 1000 * (held_p10 - input_p10)
echo "pedestal_0v_mv = $&pedestal_0v"
echo "pedestal_0v5_mv = $&pedestal_0v5"
echo "pedestal_1v_mv = $&pedestal_1v"

* find the largest on-resistance late in the second phase
let ron_max = 0
let k = 0
while k < 11
  meas tran iout find i(vr_out$&k) at=109.5n
  let ron = -0.005 / iout
  echo "ron at $&k tenths of a volt: $&ron"
  if ron > ron_max
    let ron_max = ron
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
.endc

.end
