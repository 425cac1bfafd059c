LVSTL driver write transient into a 40 ohm load
.include header.spice
.include cells.spice

* calibrated codes, as the code search finds them at tt, ss and ff
.param pu_code={vddq < 0.49 ? 110 : (vddq > 0.51 ? 27 : 48)}
.param pd_code={vddq < 0.49 ? 99 : (vddq > 0.51 ? 37 : 57)}

* supplies ramped from zero, so no operating point is needed
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddq vddq 0 pwl(0 0 100p {vddq})

* codes as static CMOS levels
Vpu0 pu0 0 {vdd*(pu_code - 2*floor(pu_code/2))}
Vpu1 pu1 0 {vdd*(floor(pu_code/2) - 2*floor(pu_code/4))}
Vpu2 pu2 0 {vdd*(floor(pu_code/4) - 2*floor(pu_code/8))}
Vpu3 pu3 0 {vdd*(floor(pu_code/8) - 2*floor(pu_code/16))}
Vpu4 pu4 0 {vdd*(floor(pu_code/16) - 2*floor(pu_code/32))}
Vpu5 pu5 0 {vdd*(floor(pu_code/32) - 2*floor(pu_code/64))}
Vpu6 pu6 0 {vdd*floor(pu_code/64)}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*(floor(pd_code/32) - 2*floor(pd_code/64))}
Vpd6 pd6 0 {vdd*floor(pd_code/64)}

* 64 bits of PRBS7 at 8 Gb/s from 500 ps, 20 ps edges (20 to 80 %) through 50 ohm
Vdata data 0 pwl(0 0 1250p 0 1283p {vdd} 1375p {vdd} 1408p 0 2000p 0 2033p {vdd} 2250p {vdd}
+ 2283p 0 2750p 0 2783p {vdd} 2875p {vdd} 2908p 0 3000p 0 3033p {vdd} 3125p {vdd} 3158p 0
+ 3500p 0 3533p {vdd} 4000p {vdd} 4033p 0 4250p 0 4283p {vdd} 4375p {vdd} 4408p 0 4750p 0
+ 4783p {vdd} 4875p {vdd} 4908p 0 5000p 0 5033p {vdd} 5250p {vdd} 5283p 0 5500p 0 5533p {vdd}
+ 5875p {vdd} 5908p 0 6000p 0 6033p {vdd} 6125p {vdd} 6158p 0 6250p 0 6283p {vdd} 6375p {vdd}
+ 6408p 0 6625p 0 6658p {vdd} 7250p {vdd} 7283p 0 7375p 0 7408p {vdd} 7500p {vdd} 7533p 0
+ 8000p 0 8033p {vdd} 8375p {vdd} 8408p 0)
Rdata data dout 50
Cdout dout 0 {0.15f*cap_scale*wire_scale}

* oe high through the burst, low from 8.6 ns for the leakage check, then odt_en for the termination
Voe oe 0 pwl(0 0 100p {vdd} 8600p {vdd} 8633p 0)
Vodt odt_en 0 pwl(0 0 10200p 0 10233p {vdd})

* driver under test with its pad current sensed
Xdrv dout oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 drvpad vdd vddq 0 lvstl_drv
Vsense drvpad pad 0

* rest of the pad: sampler gates (estimate 2 fF each), 25 um of wire and the 200 fF pad
Csamp pad 0 {4f*cap_scale}
Cwire pad 0 {5f*cap_scale*wire_scale}
Cpad pad 0 200f

* far-end termination, moved to 0.25 V and vddq after oe falls, so the driver's own
* termination later settles the pad near 0.25 V
Rterm pad term 40
Vterm term 0 pwl(0 0 9200p 0 9220p 0.25 9600p 0.25 9620p {vddq})

.option method=gear
.control
tran 1p 10.8n 0 1p uic
let ui = 125p
let t0 = 500p
let vdd_half = v(vdd)[length(v(vdd)) - 1]/2
let vq = v(vddq)[length(v(vddq)) - 1]

* settled levels in the middle of long runs
meas tran vhigh avg v(pad) from=6.95n to=7.2n
meas tran vlow avg v(pad) from=1.55n to=1.9n
let swing = vhigh - vlow
let v20 = vlow + 0.2*swing
let v80 = vlow + 0.8*swing
let vmid = vlow + 0.5*swing

* 20-80 % edges and delay over all 14 rising and 14 falling edges
let n = 1
let rise_max = 0
let fall_max = 0
let rise_sum = 0
let fall_sum = 0
let tpdr_sum = 0
let tpdf_sum = 0
while n <= 14
  meas tran tr trig v(pad) val=$&v20 rise=$&n targ v(pad) val=$&v80 rise=$&n
  meas tran tf trig v(pad) val=$&v80 fall=$&n targ v(pad) val=$&v20 fall=$&n
  meas tran tpr trig v(dout) val=$&vdd_half rise=$&n targ v(pad) val=$&vmid rise=$&n
  meas tran tpf trig v(dout) val=$&vdd_half fall=$&n targ v(pad) val=$&vmid fall=$&n
  let rise_max = max(rise_max, tr)
  let fall_max = max(fall_max, tf)
  let rise_sum = rise_sum + tr
  let fall_sum = fall_sum + tf
  let tpdr_sum = tpdr_sum + tpr
  let tpdf_sum = tpdf_sum + tpf
  let n = n + 1
end
let rise_avg = rise_sum/14
let fall_avg = fall_sum/14
let tpd_rise = tpdr_sum/14
let tpd_fall = tpdf_sum/14

* pad level at every bit centre, sampled one driver delay after the data centre
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let one_min = 1
let zero_max = -1
let bit = 0
while bit < 64
  let tsample = t0 + (bit + 0.5)*ui + (tpd_rise + tpd_fall)/2
  meas tran level find v(pad) at=$&tsample
  if pattern[bit] > 0.5
    let one_min = min(one_min, level)
  else
    let zero_max = max(zero_max, level)
  end
  let bit = bit + 1
end

* supply power over the burst and leakage with oe low
meas tran iq avg i(vddq) from=500p to=8.5n
meas tran ic avg i(vdd) from=500p to=8.5n
meas tran leak0 avg i(vsense) from=9.0n to=9.2n
meas tran leak1 avg i(vsense) from=9.4n to=9.6n
meas tran leak2 avg i(vsense) from=9.8n to=10n

* pad capacitance from the charge taken on the 0.25 V step
meas tran qdrv integ i(vsense) from=9.19n to=9.5n
let drv_pad_cap_ff = -(qdrv - leak1*0.31n)/0.25*1e15

* DQ termination through the pull-down legs, oe low and odt_en high
meas tran vterm avg v(pad) from=10.6n to=10.8n
meas tran iterm avg i(vsense) from=10.6n to=10.8n
let dq_termination_ohm = vterm/max(-iterm, 1e-12)

* report
let vhigh_mv = vhigh*1e3
let vlow_mv = vlow*1e3
let swing_mv = swing*1e3
let rise_ps = rise_avg*1e12
let fall_ps = fall_avg*1e12
let rise_max_ps = rise_max*1e12
let fall_max_ps = fall_max*1e12
let tpd_rise_ps = tpd_rise*1e12
let tpd_fall_ps = tpd_fall*1e12
let centre_eye_mv = (one_min - zero_max)*1e3
let vddq_mw = -iq*vq*1e3
let vdd_mw = -ic*vdd_half*2e3
let energy_pj_per_bit = (vddq_mw + vdd_mw)*1e-3*ui*1e12
let leak_pad0_ua = abs(leak0)*1e6
let leak_pad025_ua = abs(leak1)*1e6
let leak_padvddq_ua = abs(leak2)*1e6
echo "vhigh_mv = $&vhigh_mv"
echo "vlow_mv = $&vlow_mv"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_max_ps = $&rise_max_ps"
echo "fall_max_ps = $&fall_max_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "centre_eye_mv = $&centre_eye_mv"
echo "vddq_mw = $&vddq_mw"
echo "vdd_mw = $&vdd_mw"
echo "energy_pj_per_bit = $&energy_pj_per_bit"
echo "leak_pad0_ua = $&leak_pad0_ua"
echo "leak_pad025_ua = $&leak_pad025_ua"
echo "leak_padvddq_ua = $&leak_padvddq_ua"
echo "drv_pad_cap_ff = $&drv_pad_cap_ff"
let vterm_mv = vterm*1e3
echo "dq_termination_ohm = $&dq_termination_ohm"
echo "dq_termination_pad_mv = $&vterm_mv"
.endc
.end
