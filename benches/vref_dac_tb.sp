vref DAC testbench
.include header.spice
.include cells.spice
.csparam vddq_cs={vddq}

* supplies ramped from 0 V, because a cold operating point of the decode fails at ss and -10 C
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddq vddq 0 pwl(0 0 1n {vddq})

* code bits from the logic through 50 ohm
* All bits step from 0 to 127 at 5 ns and back at 40 ns for the settling figure. From 75 ns
* a binary count from code 1 holds each code for 20 ns, so every code is read settled.
Vfs0 c0f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount0 c0s c0f pulse(0 {vdd} 75n 20p 20p 19.98n 40n)
Vfs1 c1f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount1 c1s c1f pulse(0 {vdd} 95n 20p 20p 39.98n 80n)
Vfs2 c2f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount2 c2s c2f pulse(0 {vdd} 135n 20p 20p 79.98n 160n)
Vfs3 c3f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount3 c3s c3f pulse(0 {vdd} 215n 20p 20p 159.98n 320n)
Vfs4 c4f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount4 c4s c4f pulse(0 {vdd} 375n 20p 20p 319.98n 640n)
Vfs5 c5f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount5 c5s c5f pulse(0 {vdd} 695n 20p 20p 639.98n 1280n)
Vfs6 c6f 0 pwl(0 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0)
Vcount6 c6s c6f pulse(0 {vdd} 1335n 20p 20p 1279.98n 2560n)
Rc0 c0s c0 50
Rc1 c1s c1 50
Rc2 c2s c2 50
Rc3 c3s c3 50
Rc4 c4s c4 50
Rc5 c5s c5 50
Rc6 c6s c6 50
Xdac c0 c1 c2 c3 c4 c5 c6 vref vdd vddq 0 vref_dac

* two sampler ref gates and 15 um of wire
Cload vref 0 {30f*cap_scale+3f*cap_scale*wire_scale}

.options itl1=500
.ic v(xdac.vref_hold)={0.1*vddq} v(vref)={0.1*vddq}
.tran 50p 2616n uic
.control
run
echo "sampling 128 codes"

* every code at the end of its step
let volts = vector(128)
let k = 0
while k < 128
  let tk = 7.5e-08 + 20e-09*k - 0.1e-9
  meas tran vk find v(vref) at=$&tk
  let volts[k] = vk
  let k = k + 1
end
let steps = volts[1,127] - volts[0,126]
let vref_min_v = vecmin(volts)
let vref_max_v = vecmax(volts)
let step_max_mv = 1e3*vecmax(steps)
let step_min_mv = 1e3*vecmin(steps)
let nonmonotonic = 127*mean(steps le 0)
let span_lo_frac = volts[0]/vddq_cs
let span_hi_frac = volts[127]/vddq_cs
let code_error_max_mv = 1e3*vecmax(abs(volts - vddq_cs*(0.1 + 0.3*vector(128)/127)))
let code64_error_mv = 1e3*(volts[64] - vddq_cs*(0.1 + 0.3*64/127))
echo "vref_min_v = $&vref_min_v"
echo "vref_max_v = $&vref_max_v"
echo "span_lo_frac = $&span_lo_frac"
echo "span_hi_frac = $&span_hi_frac"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "nonmonotonic = $&nonmonotonic"
echo "code_error_max_mv = $&code_error_max_mv"
echo "code64_error_mv = $&code64_error_mv"

* string current while code 0 is held
meas tran ivddq avg i(vddq) from=60n to=74n
let string_ua = -1e6*ivddq
echo "string_ua = $&string_ua"

* full-scale code change at 5 ns and settling to half a step
let final = volts[127]
let halfstep = 0.5*(volts[127] - volts[0])/127
let err = abs(v(vref) - final)
meas tran tsettle when err=$&halfstep fall=last from=5n to=39.5n
let settle_ns = 1e9*tsettle - 5
echo "settle_ns = $&settle_ns"
.endc
.end
