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
* The 100 ps step limit holds only with the step guides before .control, which keep a
* breakpoint every 10 to 25 ps where the latch decides. Without them the run stops with a
* time step too small, at tt with 100 ps and at ff with 10 ps. Rewrite them with
* python3 -m dqslice.zq --guides after a change of period, cycles or lead.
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

* time step guides, which drive nothing
Vguide guide 0 pwl(0 0 2.5e-11 1 5e-11 0 7.5e-11 1 1e-10 0 1.25e-10 1 1.5e-10 0 1.75e-10 1
+ 2e-10 0 2.25e-10 1 2.5e-10 0 2.75e-10 1 3e-10 0 3.25e-10 1 3.5e-10 0 3.75e-10 1
+ 4e-10 0 4.25e-10 1 4.5e-10 0 4.75e-10 1 5e-10 0 5.25e-10 1 5.5e-10 0 5.75e-10 1
+ 6e-10 0 6.25e-10 1 6.5e-10 0 6.75e-10 1 7e-10 0 7.25e-10 1 7.5e-10 0 7.75e-10 1
+ 8e-10 0 8.25e-10 1 8.5e-10 0 8.75e-10 1 9e-10 0 9.25e-10 1 9.5e-10 0 9.75e-10 1
+ 1e-09 0 1.025e-09 1 1.05e-09 0 1.075e-09 1 1.1e-09 0 1.125e-09 1 1.15e-09 0 1.175e-09 1
+ 1.2e-09 0 1.225e-09 1 1.25e-09 0 1.275e-09 1 1.3e-09 0 1.325e-09 1 1.35e-09 0 1.375e-09 1
+ 1.4e-09 0 1.425e-09 1 1.45e-09 0 1.475e-09 1 1.5e-09 0 1.525e-09 1 1.55e-09 0 1.575e-09 1
+ 1.6e-09 0 1.625e-09 1 1.65e-09 0 1.675e-09 1 1.7e-09 0 1.725e-09 1 1.75e-09 0 1.775e-09 1
+ 1.8e-09 0 1.825e-09 1 1.85e-09 0 1.875e-09 1 1.9e-09 0 1.925e-09 1 1.95e-09 0 1.975e-09 1
+ 2e-09 0 2.025e-09 1 2.05e-09 0 2.075e-09 1 2.1e-09 0 2.125e-09 1 2.15e-09 0 2.175e-09 1
+ 2.2e-09 0 2.225e-09 1 2.25e-09 0 2.275e-09 1 2.3e-09 0 2.325e-09 1 2.35e-09 0 2.375e-09 1
+ 2.4e-09 0 2.425e-09 1 2.45e-09 0 2.475e-09 1 2.5e-09 0 2.525e-09 1 2.55e-09 0 2.575e-09 1
+ 2.6e-09 0 2.625e-09 1 2.65e-09 0 2.675e-09 1 2.7e-09 0 2.725e-09 1 2.75e-09 0 2.775e-09 1
+ 2.8e-09 0 2.825e-09 1 2.85e-09 0 2.875e-09 1 2.9e-09 0 2.925e-09 1 2.95e-09 0 2.975e-09 1
+ 3e-09 0 3.025e-09 1 3.05e-09 0 3.075e-09 1 3.1e-09 0 3.125e-09 1 3.15e-09 0 3.175e-09 1
+ 3.2e-09 0 3.225e-09 1 3.25e-09 0 3.275e-09 1 3.3e-09 0 3.325e-09 1 3.35e-09 0 3.375e-09 1
+ 3.4e-09 0 3.425e-09 1 3.45e-09 0 3.475e-09 1 3.5e-09 0 3.525e-09 1 3.55e-09 0 3.575e-09 1
+ 3.6e-09 0 3.625e-09 1 3.65e-09 0 3.675e-09 1 3.7e-09 0 3.725e-09 1 3.75e-09 0 3.775e-09 1
+ 3.8e-09 0 3.825e-09 1 3.85e-09 0 3.875e-09 1 3.9e-09 0 3.925e-09 1 3.95e-09 0 3.975e-09 1
+ 6e-09 0 6.01e-09 1 6.02e-09 0 6.03e-09 1 6.04e-09 0 6.05e-09 1 6.06e-09 0 6.07e-09 1
+ 6.08e-09 0 6.09e-09 1 6.1e-09 0 6.11e-09 1 6.12e-09 0 6.13e-09 1 6.14e-09 0 6.15e-09 1
+ 6.16e-09 0 6.17e-09 1 6.18e-09 0 6.19e-09 1 6.2e-09 0 6.21e-09 1 6.22e-09 0 6.23e-09 1
+ 6.24e-09 0 6.25e-09 1 6.26e-09 0 6.27e-09 1 6.28e-09 0 6.29e-09 1 6.3e-09 0 6.31e-09 1
+ 1e-08 0 1.001e-08 1 1.002e-08 0 1.003e-08 1 1.004e-08 0 1.005e-08 1 1.006e-08 0 1.007e-08 1
+ 1.008e-08 0 1.009e-08 1 1.01e-08 0 1.011e-08 1 1.012e-08 0 1.013e-08 1 1.014e-08 0 1.015e-08 1
+ 1.016e-08 0 1.017e-08 1 1.018e-08 0 1.019e-08 1 1.02e-08 0 1.021e-08 1 1.022e-08 0 1.023e-08 1
+ 1.024e-08 0 1.025e-08 1 1.026e-08 0 1.027e-08 1 1.028e-08 0 1.029e-08 1 1.03e-08 0 1.031e-08 1
+ 1.4e-08 0 1.401e-08 1 1.402e-08 0 1.403e-08 1 1.404e-08 0 1.405e-08 1 1.406e-08 0 1.407e-08 1
+ 1.408e-08 0 1.409e-08 1 1.41e-08 0 1.411e-08 1 1.412e-08 0 1.413e-08 1 1.414e-08 0 1.415e-08 1
+ 1.416e-08 0 1.417e-08 1 1.418e-08 0 1.419e-08 1 1.42e-08 0 1.421e-08 1 1.422e-08 0 1.423e-08 1
+ 1.424e-08 0 1.425e-08 1 1.426e-08 0 1.427e-08 1 1.428e-08 0 1.429e-08 1 1.43e-08 0 1.431e-08 1
+ 1.8e-08 0 1.801e-08 1 1.802e-08 0 1.803e-08 1 1.804e-08 0 1.805e-08 1 1.806e-08 0 1.807e-08 1
+ 1.808e-08 0 1.809e-08 1 1.81e-08 0 1.811e-08 1 1.812e-08 0 1.813e-08 1 1.814e-08 0 1.815e-08 1
+ 1.816e-08 0 1.817e-08 1 1.818e-08 0 1.819e-08 1 1.82e-08 0 1.821e-08 1 1.822e-08 0 1.823e-08 1
+ 1.824e-08 0 1.825e-08 1 1.826e-08 0 1.827e-08 1 1.828e-08 0 1.829e-08 1 1.83e-08 0 1.831e-08 1
+ 2.2e-08 0 2.201e-08 1 2.202e-08 0 2.203e-08 1 2.204e-08 0 2.205e-08 1 2.206e-08 0 2.207e-08 1
+ 2.208e-08 0 2.209e-08 1 2.21e-08 0 2.211e-08 1 2.212e-08 0 2.213e-08 1 2.214e-08 0 2.215e-08 1
+ 2.216e-08 0 2.217e-08 1 2.218e-08 0 2.219e-08 1 2.22e-08 0 2.221e-08 1 2.222e-08 0 2.223e-08 1
+ 2.224e-08 0 2.225e-08 1 2.226e-08 0 2.227e-08 1 2.228e-08 0 2.229e-08 1 2.23e-08 0 2.231e-08 1
+ 2.6e-08 0 2.601e-08 1 2.602e-08 0 2.603e-08 1 2.604e-08 0 2.605e-08 1 2.606e-08 0 2.607e-08 1
+ 2.608e-08 0 2.609e-08 1 2.61e-08 0 2.611e-08 1 2.612e-08 0 2.613e-08 1 2.614e-08 0 2.615e-08 1
+ 2.616e-08 0 2.617e-08 1 2.618e-08 0 2.619e-08 1 2.62e-08 0 2.621e-08 1 2.622e-08 0 2.623e-08 1
+ 2.624e-08 0 2.625e-08 1 2.626e-08 0 2.627e-08 1 2.628e-08 0 2.629e-08 1 2.63e-08 0 2.631e-08 1
+ 3e-08 0 3.001e-08 1 3.002e-08 0 3.003e-08 1 3.004e-08 0 3.005e-08 1 3.006e-08 0 3.007e-08 1
+ 3.008e-08 0 3.009e-08 1 3.01e-08 0 3.011e-08 1 3.012e-08 0 3.013e-08 1 3.014e-08 0 3.015e-08 1
+ 3.016e-08 0 3.017e-08 1 3.018e-08 0 3.019e-08 1 3.02e-08 0 3.021e-08 1 3.022e-08 0 3.023e-08 1
+ 3.024e-08 0 3.025e-08 1 3.026e-08 0 3.027e-08 1 3.028e-08 0 3.029e-08 1 3.03e-08 0 3.031e-08 1
+ 3.4e-08 0 3.401e-08 1 3.402e-08 0 3.403e-08 1 3.404e-08 0 3.405e-08 1 3.406e-08 0 3.407e-08 1
+ 3.408e-08 0 3.409e-08 1 3.41e-08 0 3.411e-08 1 3.412e-08 0 3.413e-08 1 3.414e-08 0 3.415e-08 1
+ 3.416e-08 0 3.417e-08 1 3.418e-08 0 3.419e-08 1 3.42e-08 0 3.421e-08 1 3.422e-08 0 3.423e-08 1
+ 3.424e-08 0 3.425e-08 1 3.426e-08 0 3.427e-08 1 3.428e-08 0 3.429e-08 1 3.43e-08 0 3.431e-08 1)
Rguide guide 0 1k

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
