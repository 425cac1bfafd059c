LVSTL driver and termination impedance against code
.include header.spice
.include cells.spice

* sweep timing, one code every slot after a settling time
.param slot=100p start=300p

* supplies ramped from zero, so no operating point is needed
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddq vddq 0 pwl(0 0 100p {vddq})

* code bits counting up through every code
Vc0 c0 0 pulse(0 {vdd} {start+1*slot} 10p 10p {1*slot-10p} {2*slot})
Vc1 c1 0 pulse(0 {vdd} {start+2*slot} 10p 10p {2*slot-10p} {4*slot})
Vc2 c2 0 pulse(0 {vdd} {start+4*slot} 10p 10p {4*slot-10p} {8*slot})
Vc3 c3 0 pulse(0 {vdd} {start+8*slot} 10p 10p {8*slot-10p} {16*slot})
Vc4 c4 0 pulse(0 {vdd} {start+16*slot} 10p 10p {16*slot-10p} {32*slot})
Vc5 c5 0 pulse(0 {vdd} {start+32*slot} 10p 10p {32*slot-10p} {64*slot})
Vc6 c6 0 pulse(0 {vdd} {start+64*slot} 10p 10p {64*slot-10p} {128*slot})

* pull-up, pull-down, the driver's DQ termination and the strobe pads' odt, each pad held at 0.25 V
Xup vdd vdd 0 c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 padu vdd vddq 0 lvstl_drv
Xdn 0 vdd 0 c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 padd vdd vddq 0 lvstl_drv
Xdt 0 0 vdd 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6 padt vdd vddq 0 lvstl_drv
Xodt vdd c0 c1 c2 c3 c4 c5 c6 pado vdd 0 odt
Vpadu padu 0 0.25
Vpadd padd 0 0.25
Vpadt padt 0 0.25
Vpado pado 0 0.25

.option method=gear

.control
tran 20p 13.1n 0 20p uic
linearize v(vddq) i(vpadu) i(vpadd) i(vpadt) i(vpado)
let vq = v(vddq)[length(v(vddq)) - 1]

* read each code late in its slot and keep the codes nearest 40 ohm
let code = 0
let rpu = vector(128)
let rpd = vector(128)
let rdqt = vector(128)
let rodt = vector(128)
let pu_code = -1
let pd_code = -1
let best_pu = 1e9
let best_pd = 1e9
echo "code pullup_ohm pulldown_ohm dq_termination_ohm odt_ohm"
while code < 128
  let index = (300p + (code + 1)*100p - 10p)/20p
  let rpu[code] = (vq - 0.25)/max(i(vpadu)[index], 1e-12)
  let rpd[code] = 0.25/max(-i(vpadd)[index], 1e-12)
  let rdqt[code] = 0.25/max(-i(vpadt)[index], 1e-12)
  let rodt[code] = 0.25/max(-i(vpado)[index], 1e-12)
  let up = rpu[code]
  let down = rpd[code]
  let dqterm = rdqt[code]
  let term = rodt[code]
  echo "$&code $&up $&down $&dqterm $&term"
  if abs(rpu[code] - 40) < abs(best_pu - 40)
    let best_pu = rpu[code]
    let pu_code = code
  end
  if abs(rpd[code] - 40) < abs(best_pd - 40)
    let best_pd = rpd[code]
    let pd_code = code
  end
  let code = code + 1
end

* found codes, their ohms and the step to the next code
let best_dqt = rdqt[pd_code]
let best_odt = rodt[pd_code]
let pu_step = 50*abs(rpu[pu_code + 1] - rpu[pu_code - 1])/2/best_pu
let pd_step = 50*abs(rpd[pd_code + 1] - rpd[pd_code - 1])/2/best_pd
let pu_full = rpu[127]
let pd_full = rpd[127]
echo "pu_code = $&pu_code"
echo "pd_code = $&pd_code"
echo "pullup_ohm = $&best_pu"
echo "pulldown_ohm = $&best_pd"
echo "dq_termination_ohm = $&best_dqt"
echo "odt_ohm = $&best_odt"
echo "pullup_half_lsb_pct = $&pu_step"
echo "pulldown_half_lsb_pct = $&pd_step"
echo "pullup_ohm_code127 = $&pu_full"
echo "pulldown_ohm_code127 = $&pd_full"
.endc
.end
