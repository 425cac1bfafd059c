vref DAC testbench
.include header.spice
.include cells.spice
.csparam vddq_cs={vddq}

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* code bits from the logic through 50 ohm
* One transient steps the code from 0 to 127 after a full-scale settling step. A cold operating
* point for each code needs gmin stepping at ff and stalls on some codes.
Vc0 c0s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 75n 0 75.02n {vdd} 83n {vdd} 83.02n 0 91n 0
+ 91.02n {vdd} 99n {vdd} 99.02n 0 107n 0 107.02n {vdd} 115n {vdd} 115.02n 0 123n 0 123.02n {vdd}
+ 131n {vdd} 131.02n 0 139n 0 139.02n {vdd} 147n {vdd} 147.02n 0 155n 0 155.02n {vdd}
+ 163n {vdd} 163.02n 0 171n 0 171.02n {vdd} 179n {vdd} 179.02n 0 187n 0 187.02n {vdd}
+ 195n {vdd} 195.02n 0 203n 0 203.02n {vdd} 211n {vdd} 211.02n 0 219n 0 219.02n {vdd}
+ 227n {vdd} 227.02n 0 235n 0 235.02n {vdd} 243n {vdd} 243.02n 0 251n 0 251.02n {vdd}
+ 259n {vdd} 259.02n 0 267n 0 267.02n {vdd} 275n {vdd} 275.02n 0 283n 0 283.02n {vdd}
+ 291n {vdd} 291.02n 0 299n 0 299.02n {vdd} 307n {vdd} 307.02n 0 315n 0 315.02n {vdd}
+ 323n {vdd} 323.02n 0 331n 0 331.02n {vdd} 339n {vdd} 339.02n 0 347n 0 347.02n {vdd}
+ 355n {vdd} 355.02n 0 363n 0 363.02n {vdd} 371n {vdd} 371.02n 0 379n 0 379.02n {vdd}
+ 387n {vdd} 387.02n 0 395n 0 395.02n {vdd} 403n {vdd} 403.02n 0 411n 0 411.02n {vdd}
+ 419n {vdd} 419.02n 0 427n 0 427.02n {vdd} 435n {vdd} 435.02n 0 443n 0 443.02n {vdd}
+ 451n {vdd} 451.02n 0 459n 0 459.02n {vdd} 467n {vdd} 467.02n 0 475n 0 475.02n {vdd}
+ 483n {vdd} 483.02n 0 491n 0 491.02n {vdd} 499n {vdd} 499.02n 0 507n 0 507.02n {vdd}
+ 515n {vdd} 515.02n 0 523n 0 523.02n {vdd} 531n {vdd} 531.02n 0 539n 0 539.02n {vdd}
+ 547n {vdd} 547.02n 0 555n 0 555.02n {vdd} 563n {vdd} 563.02n 0 571n 0 571.02n {vdd}
+ 579n {vdd} 579.02n 0 587n 0 587.02n {vdd} 595n {vdd} 595.02n 0 603n 0 603.02n {vdd}
+ 611n {vdd} 611.02n 0 619n 0 619.02n {vdd} 627n {vdd} 627.02n 0 635n 0 635.02n {vdd}
+ 643n {vdd} 643.02n 0 651n 0 651.02n {vdd} 659n {vdd} 659.02n 0 667n 0 667.02n {vdd}
+ 675n {vdd} 675.02n 0 683n 0 683.02n {vdd} 691n {vdd} 691.02n 0 699n 0 699.02n {vdd}
+ 707n {vdd} 707.02n 0 715n 0 715.02n {vdd} 723n {vdd} 723.02n 0 731n 0 731.02n {vdd}
+ 739n {vdd} 739.02n 0 747n 0 747.02n {vdd} 755n {vdd} 755.02n 0 763n 0 763.02n {vdd}
+ 771n {vdd} 771.02n 0 779n 0 779.02n {vdd} 787n {vdd} 787.02n 0 795n 0 795.02n {vdd}
+ 803n {vdd} 803.02n 0 811n 0 811.02n {vdd} 819n {vdd} 819.02n 0 827n 0 827.02n {vdd}
+ 835n {vdd} 835.02n 0 843n 0 843.02n {vdd} 851n {vdd} 851.02n 0 859n 0 859.02n {vdd}
+ 867n {vdd} 867.02n 0 875n 0 875.02n {vdd} 883n {vdd} 883.02n 0 891n 0 891.02n {vdd}
+ 899n {vdd} 899.02n 0 907n 0 907.02n {vdd} 915n {vdd} 915.02n 0 923n 0 923.02n {vdd}
+ 931n {vdd} 931.02n 0 939n 0 939.02n {vdd} 947n {vdd} 947.02n 0 955n 0 955.02n {vdd}
+ 963n {vdd} 963.02n 0 971n 0 971.02n {vdd} 979n {vdd} 979.02n 0 987n 0 987.02n {vdd}
+ 995n {vdd} 995.02n 0 1003n 0 1003.02n {vdd} 1011n {vdd} 1011.02n 0 1019n 0 1019.02n {vdd}
+ 1027n {vdd} 1027.02n 0 1035n 0 1035.02n {vdd} 1043n {vdd} 1043.02n 0 1051n 0 1051.02n {vdd}
+ 1059n {vdd} 1059.02n 0 1067n 0 1067.02n {vdd} 1075n {vdd} 1075.02n 0 1083n 0 1083.02n {vdd}
+ )
Vc1 c1s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 83n 0 83.02n {vdd} 99n {vdd} 99.02n 0 115n 0
+ 115.02n {vdd} 131n {vdd} 131.02n 0 147n 0 147.02n {vdd} 163n {vdd} 163.02n 0 179n 0
+ 179.02n {vdd} 195n {vdd} 195.02n 0 211n 0 211.02n {vdd} 227n {vdd} 227.02n 0 243n 0
+ 243.02n {vdd} 259n {vdd} 259.02n 0 275n 0 275.02n {vdd} 291n {vdd} 291.02n 0 307n 0
+ 307.02n {vdd} 323n {vdd} 323.02n 0 339n 0 339.02n {vdd} 355n {vdd} 355.02n 0 371n 0
+ 371.02n {vdd} 387n {vdd} 387.02n 0 403n 0 403.02n {vdd} 419n {vdd} 419.02n 0 435n 0
+ 435.02n {vdd} 451n {vdd} 451.02n 0 467n 0 467.02n {vdd} 483n {vdd} 483.02n 0 499n 0
+ 499.02n {vdd} 515n {vdd} 515.02n 0 531n 0 531.02n {vdd} 547n {vdd} 547.02n 0 563n 0
+ 563.02n {vdd} 579n {vdd} 579.02n 0 595n 0 595.02n {vdd} 611n {vdd} 611.02n 0 627n 0
+ 627.02n {vdd} 643n {vdd} 643.02n 0 659n 0 659.02n {vdd} 675n {vdd} 675.02n 0 691n 0
+ 691.02n {vdd} 707n {vdd} 707.02n 0 723n 0 723.02n {vdd} 739n {vdd} 739.02n 0 755n 0
+ 755.02n {vdd} 771n {vdd} 771.02n 0 787n 0 787.02n {vdd} 803n {vdd} 803.02n 0 819n 0
+ 819.02n {vdd} 835n {vdd} 835.02n 0 851n 0 851.02n {vdd} 867n {vdd} 867.02n 0 883n 0
+ 883.02n {vdd} 899n {vdd} 899.02n 0 915n 0 915.02n {vdd} 931n {vdd} 931.02n 0 947n 0
+ 947.02n {vdd} 963n {vdd} 963.02n 0 979n 0 979.02n {vdd} 995n {vdd} 995.02n 0 1011n 0
+ 1011.02n {vdd} 1027n {vdd} 1027.02n 0 1043n 0 1043.02n {vdd} 1059n {vdd} 1059.02n 0 1075n 0
+ 1075.02n {vdd}
+ )
Vc2 c2s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 99n 0 99.02n {vdd} 131n {vdd} 131.02n 0 163n 0
+ 163.02n {vdd} 195n {vdd} 195.02n 0 227n 0 227.02n {vdd} 259n {vdd} 259.02n 0 291n 0
+ 291.02n {vdd} 323n {vdd} 323.02n 0 355n 0 355.02n {vdd} 387n {vdd} 387.02n 0 419n 0
+ 419.02n {vdd} 451n {vdd} 451.02n 0 483n 0 483.02n {vdd} 515n {vdd} 515.02n 0 547n 0
+ 547.02n {vdd} 579n {vdd} 579.02n 0 611n 0 611.02n {vdd} 643n {vdd} 643.02n 0 675n 0
+ 675.02n {vdd} 707n {vdd} 707.02n 0 739n 0 739.02n {vdd} 771n {vdd} 771.02n 0 803n 0
+ 803.02n {vdd} 835n {vdd} 835.02n 0 867n 0 867.02n {vdd} 899n {vdd} 899.02n 0 931n 0
+ 931.02n {vdd} 963n {vdd} 963.02n 0 995n 0 995.02n {vdd} 1027n {vdd} 1027.02n 0 1059n 0
+ 1059.02n {vdd}
+ )
Vc3 c3s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 131n 0 131.02n {vdd} 195n {vdd} 195.02n 0 259n 0
+ 259.02n {vdd} 323n {vdd} 323.02n 0 387n 0 387.02n {vdd} 451n {vdd} 451.02n 0 515n 0
+ 515.02n {vdd} 579n {vdd} 579.02n 0 643n 0 643.02n {vdd} 707n {vdd} 707.02n 0 771n 0
+ 771.02n {vdd} 835n {vdd} 835.02n 0 899n 0 899.02n {vdd} 963n {vdd} 963.02n 0 1027n 0
+ 1027.02n {vdd}
+ )
Vc4 c4s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 195n 0 195.02n {vdd} 323n {vdd} 323.02n 0 451n 0
+ 451.02n {vdd} 579n {vdd} 579.02n 0 707n 0 707.02n {vdd} 835n {vdd} 835.02n 0 963n 0
+ 963.02n {vdd}
+ )
Vc5 c5s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 323n 0 323.02n {vdd} 579n {vdd} 579.02n 0 835n 0
+ 835.02n {vdd}
+ )
Vc6 c6s 0 pwl(
+ 0n 0 5n 0 5.02n {vdd} 40n {vdd} 40.02n 0 579n 0 579.02n {vdd}
+ )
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
.tran 50p 1091n
.control
run
echo "sampling 128 codes"

* every code at the end of its step
let volts = vector(128)
let k = 0
while k < 128
  let tk = 7.5e-08 + 8e-09*k - 0.1e-9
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
