ZQ comparator offset testbench, slow ramp through the replica
.include header.spice
.include cells.spice
.option sparse
.param pd_code=64
.param far_guess=0
.param noise_run=1
.param mismatch=1
.param ramp_mv=0.26
.param cycles=8
.param lead=1
.param period=4n
* A 100 ps step limit holds only with the step guides that zq.bench_deck adds before
* .control, one breakpoint every 10 to 25 ps where the latch decides.
.param max_step=100p
.csparam vdd_cs={vdd}
.csparam vddq_cs={vddq}
.csparam period_cs={period}
.csparam cycles_cs={cycles}
.csparam lead_cs={lead}
.csparam step_cs={max_step}
.csparam far_guess_cs={far_guess}
.csparam noise_cs={noise_run}

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* static pull-down code from the logic, pd mode, pull-up off
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*(floor(pd_code/32) - 2*floor(pd_code/64))}
Vpd6 pd6 0 {vdd*(floor(pd_code/64) - 2*floor(pd_code/128))}
Vmode mode 0 0

* Ramp the far end of RZQ, which moves the replica node by about half as much while its
* source impedance stays that of the lane. The ramp is zero in the dc sweeps.
Vbase far_base 0 {vddq} ac 1
Vramp far far_base dc 0 pwl(0 {-2*ramp_mv*1m} {lead*period} {-2*ramp_mv*1m} {period*(cycles+lead)} {2*ramp_mv*1m})
Rzq far zq_pin {zq_ref_ohm}

* replica and comparator
Xrep pd0 pd1 pd2 pd3 pd4 pd5 pd6 0 0 0 0 0 0 0 mode zq_pin cmp_in ref vdd vddq 0 zq_replica
Ccmp cmp_in 0 {0.15f*cap_scale*wire_scale}
Cref ref 0 {0.15f*cap_scale*wire_scale}
Xcmp cmp_in ref clk up vdd 0 zq_cmp mismatch={mismatch}
Cup up 0 {(1f + 8f*wire_scale)*cap_scale}

* 250 MHz clock through 50 ohm and a bench buffer
Vck ck_src 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20p} {period})
Rck ck_src ck_in 50
Nb1p ck_mid ck_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nb1n ck_mid ck_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nb2p clk ck_mid vdd vdd pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7
Nb2n clk ck_mid 0 0 nmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7

.control
let half = 0.5*vdd_cs
set hv = "$&half"
set period = "$&period_cs"
set cycles = "$&cycles_cs"
set lead = "$&lead_cs"
set max_step = "$&step_cs"
set vddq = "$&vddq_cs"
set far_guess = "$&far_guess_cs"
set noise_run = "$&noise_cs"

* find the far-end level where the preamp output crosses, coarse unless a guess is given
if $far_guess > 0
  let far_coarse = $far_guess
else
  let lo = 0.6*$vddq
  let hi = 1.6*$vddq
  dc Vbase $&lo $&hi 10m
  let pre = v(xcmp.a2) - v(xcmp.b2)
  meas dc far_coarse when pre=0 cross=1
end
let lo = far_coarse - 3m
let hi = far_coarse + 3m
dc Vbase $&lo $&hi 0.5m
let pre = v(xcmp.a2) - v(xcmp.b2)
let diff = v(cmp_in) - v(ref)
meas dc far_cross when pre=0 cross=1
meas dc pre_offset find diff when pre=0 cross=1
let gain_curve = deriv(pre)/deriv(diff)
meas dc preamp_gain find gain_curve at=$&far_cross
let ref_level = v(ref)[0]
let pre_offset_mv = 1e3*pre_offset
let gain = abs(preamp_gain)
set far_cross = "$&far_cross"
set ref_level = "$&ref_level"
set pre_offset_mv = "$&pre_offset_mv"
set gain = "$&gain"

* integrated output noise at the crossing, referred to the comparator input
alter Vbase dc = $far_cross
set noise_mv_rms = -1
if $noise_run > 0
  op
  noise v(xcmp.a2, xcmp.b2) Vbase dec 10 1k 100G
  let noise_mv_rms = 1e3*onoise_total/$gain
  set noise_mv_rms = "$&noise_mv_rms"
end

* slow ramp centred on the crossing
let stop = $period*($cycles + $lead + 0.5)
let t_meas = $period*($lead - 0.1)
let t_end = stop - $period/4
set stop = "$&stop"
set t_meas = "$&t_meas"
set t_end = "$&t_end"
tran $max_step $stop 0 $max_step
meas tran up_start find v(up) at=$t_meas
meas tran up_end find v(up) at=$t_end
meas tran t_flip when v(up)=$hv cross=1 td=$t_meas
let cycle = floor(t_flip/$period - 0.5)
let t_last = (cycle + 0.5)*$period
let t_prev = (cycle - 0.5)*$period
let diff = v(cmp_in) - v(ref)
meas tran diff_last find diff at=$&t_last
meas tran diff_prev find diff at=$&t_prev
let offset_mv = 500*(diff_last + diff_prev)
let step_mv = 1e3*(diff_last - diff_prev)
let draw_in_mv = 1e3*@n.xcmp.ni1[delvtrand]
let draw_ref_mv = 1e3*@n.xcmp.nr1[delvtrand]
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "pre_offset_mv = $pre_offset_mv"
echo "preamp_gain = $gain"
echo "noise_mv_rms = $noise_mv_rms"
echo "up_start = $&up_start"
echo "up_end = $&up_end"
echo "ref_v = $ref_level"
echo "far_cross = $far_cross"
echo "draw_in_mv = $&draw_in_mv"
echo "draw_ref_mv = $&draw_ref_mv"
.endc
.end
