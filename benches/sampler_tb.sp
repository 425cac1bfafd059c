sampler testbench on the lane's pad network
.include header.spice
.include cells.spice
.include channel.spice
.include codes.spice
.csparam vdd_cs={vdd}

* supplies and static controls ramped from 0 V
* A cold operating point of the VREF decode fails at ss and -10 C, so the run starts with uic.
.param ramp=200p
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddq vddq 0 pwl(0 0 {ramp} {vddq})

* channel, pads and bench DRAM, nominal at every corner
Xchannel ag1_c dq_pad ag2_c ag1_d dram_pad ag2_d channel
Cpad_dq dq_pad 0 200f
Cpad_dram dram_pad 0 200f
Cpad_ag1c ag1_c 0 200f
Cpad_ag1d ag1_d 0 200f
Cpad_ag2c ag2_c 0 200f
Cpad_ag2d ag2_d 0 200f
Rquiet_ag1c ag1_c 0 40
Rquiet_ag1d ag1_d 0 40
Rquiet_ag2c ag2_c 0 40
Rquiet_ag2d ag2_d 0 40

* pad levels against the nominal VREF at code 57, held 1 ns each with 25 ps edges
* Each level reaches the pad about 60 ps after an even clock edge, so the even sampler sees it
* nearly settled at its first decision. The pad takes about 0.45 of the DRAM source near VREF
* (the termination is not quite linear). The decisions are judged against the pad and VREF
* as measured, so this gain only places the levels.
.param vref_nominal={vddq*(0.1+0.3*57/127)}
.param pad_per_source=0.453
.param s0={(vref_nominal+0.050)/pad_per_source}
.param s1={(vref_nominal-0.050)/pad_per_source}
.param s2={(vref_nominal-0.006)/pad_per_source}
.param s3={(vref_nominal+0.006)/pad_per_source}
.param s4={(vref_nominal-0.006)/pad_per_source}
.param s5={(vref_nominal+0.100)/pad_per_source}
.param s6={(vref_nominal-0.100)/pad_per_source}
.param s7={(vref_nominal+0.006)/pad_per_source}
.param s8={(vref_nominal-0.006)/pad_per_source}
.param s9={(vref_nominal+0.050)/pad_per_source}
Vdram dram_src 0 pwl(
+ 0 {s0}
+ 2844.17p {s0} 2885.83p {s1}
+ 3844.17p {s1} 3885.83p {s2}
+ 4844.17p {s2} 4885.83p {s3}
+ 5844.17p {s3} 5885.83p {s4}
+ 6844.17p {s4} 6885.83p {s5}
+ 7844.17p {s5} 7885.83p {s6}
+ 8844.17p {s6} 8885.83p {s7}
+ 9844.17p {s7} 9885.83p {s8}
+ 10844.17p {s8} 10885.83p {s9}
+ 12200p {s9}
+ )
Rdram dram_src dram_pad 40

* driver off, its termination on at the corner's pull-down code
.param pd0={floor(pd_code/1)-2*floor(pd_code/2)}
.param pd1={floor(pd_code/2)-2*floor(pd_code/4)}
.param pd2={floor(pd_code/4)-2*floor(pd_code/8)}
.param pd3={floor(pd_code/8)-2*floor(pd_code/16)}
.param pd4={floor(pd_code/16)-2*floor(pd_code/32)}
.param pd5={floor(pd_code/32)-2*floor(pd_code/64)}
.param pd6={floor(pd_code/64)-2*floor(pd_code/128)}
Vpd0 pd0_src 0 pwl(0 0 {ramp} {vdd*pd0})
Vpd1 pd1_src 0 pwl(0 0 {ramp} {vdd*pd1})
Vpd2 pd2_src 0 pwl(0 0 {ramp} {vdd*pd2})
Vpd3 pd3_src 0 pwl(0 0 {ramp} {vdd*pd3})
Vpd4 pd4_src 0 pwl(0 0 {ramp} {vdd*pd4})
Vpd5 pd5_src 0 pwl(0 0 {ramp} {vdd*pd5})
Vpd6 pd6_src 0 pwl(0 0 {ramp} {vdd*pd6})
Rpd0 pd0_src pd0 50
Rpd1 pd1_src pd1 50
Rpd2 pd2_src pd2 50
Rpd3 pd3_src pd3 50
Rpd4 pd4_src pd4 50
Rpd5 pd5_src pd5 50
Rpd6 pd6_src pd6 50
Vdout dout_src 0 0
Rdout dout_src dout 50
Voe oe_src 0 0
Roe oe_src oe 50
Vodt odt_src 0 pwl(0 0 {ramp} {vdd})
Rodt odt_src odt_en 50
Xdrv dout oe odt_en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 dq_pad vdd vddq 0 lvstl_drv
Cwpad dq_pad 0 {5f*cap_scale*wire_scale}

* read VREF at code 57, its hold capacitor started near the tap
Vc0 c0_src 0 pwl(0 0 {ramp} {vdd})
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 pwl(0 0 {ramp} {vdd})
Vc4 c4_src 0 pwl(0 0 {ramp} {vdd})
Vc5 c5_src 0 pwl(0 0 {ramp} {vdd})
Vc6 c6_src 0 0
Rc0 c0_src c0 50
Rc1 c1_src c1 50
Rc2 c2_src c2 50
Rc3 c3_src c3 50
Rc4 c4_src c4 50
Rc5 c5_src c5 50
Rc6 c6_src c6 50
Xvref c0 c1 c2 c3 c4 c5 c6 vref vdd vddq 0 vref_dac
Cwvref vref 0 {3f*cap_scale*wire_scale}
.ic v(xvref.vref_hold)={vref_nominal} v(vref)={vref_nominal}

* samplers as the lane places them, the pad and the even clock through 0 V sources
Vsin dq_pad in 0
Vsck clk_e clk_e_dut 0
Xsample_e in vref clk_e_dut q_e qb_e vdd 0 sampler
Xsample_o in vref clk_o q_o qb_o vdd 0 sampler

* 4 GHz strobe through 50 ohm with 20 ps edges, started once VREF has settled
Vclk clk_src 0 pulse(0 {vdd} 2000p 33.33p 33.33p 91.67p 250p)
Rclk clk_src clk_in 50
Xbuf clk_in clk_e clk_o vdd 0 dqs_buf
Cwspine_e clk_e 0 {24f*cap_scale*wire_scale}
Cwspine_o clk_o 0 {24f*cap_scale*wire_scale}

* the byte's other fourteen sampler clocks
Xclock_load_e0 clk_e vdd 0 sampler_clock_load
Xclock_load_e1 clk_e vdd 0 sampler_clock_load
Xclock_load_e2 clk_e vdd 0 sampler_clock_load
Xclock_load_e3 clk_e vdd 0 sampler_clock_load
Xclock_load_e4 clk_e vdd 0 sampler_clock_load
Xclock_load_e5 clk_e vdd 0 sampler_clock_load
Xclock_load_e6 clk_e vdd 0 sampler_clock_load
Xclock_load_o0 clk_o vdd 0 sampler_clock_load
Xclock_load_o1 clk_o vdd 0 sampler_clock_load
Xclock_load_o2 clk_o vdd 0 sampler_clock_load
Xclock_load_o3 clk_o vdd 0 sampler_clock_load
Xclock_load_o4 clk_o vdd 0 sampler_clock_load
Xclock_load_o5 clk_o vdd 0 sampler_clock_load
Xclock_load_o6 clk_o vdd 0 sampler_clock_load

* retimer behind q and 40 um to the logic edge
Vrd rd_src 0 pwl(0 0 {ramp} {vdd})
Rrd rd_src rd_en 50
Xret q_e q_o clk_e clk_o rd_en rdata0 rdata1 rdata2 rdata3 rclk vdd 0 retimer
Cwrdata0 rdata0 0 {8f*cap_scale*wire_scale}
Cwrdata1 rdata1 0 {8f*cap_scale*wire_scale}
Cwrdata2 rdata2 0 {8f*cap_scale*wire_scale}
Cwrdata3 rdata3 0 {8f*cap_scale*wire_scale}
Cwrclk rclk 0 {8f*cap_scale*wire_scale}
Cflop_rdata0 rdata0 0 2f
Cflop_rdata1 rdata1 0 2f
Cflop_rdata2 rdata2 0 2f
Cflop_rdata3 rdata3 0 2f
Cflop_rclk rclk 0 2f

.tran 1p 12100p 0 2p uic
.control
run
let half = 0.5*vdd_cs
set hv = "$&half"

* every decision against pad less VREF a typical aperture after its clock crossing
* Decisions within 2 mV of the threshold are not judged. The worst clock to q is taken over
* the decisions that toggle q from 2 to 8 mV, and the small decisions reach 10 mV.
echo "checking 76 decisions"
let aperture = 20e-12
let wrong = 0
let judged = 0
let small = 0
let ckq_worst = 0
let ckq_count = 0
let prev_e = -1
let prev_o = -1
let k = 0
while k lt 38
  let tguess_e = 2.05e-9 + 250e-12*k - 50e-12
  let tguess_o = tguess_e + 125e-12

  * even sampler
  meas tran tce when v(clk_e)=$hv rise=1 td=$&tguess_e
  let ts = tce + aperture
  let tq = tce + 200e-12
  meas tran pad_s find v(dq_pad) at=$&ts
  meas tran ref_s find v(vref) at=$&ts
  meas tran q_s find v(q_e) at=$&tq
  let diff = pad_s - ref_s
  let dec = q_s gt half
  if abs(diff) ge 2e-3
    let judged = judged + 1
    if dec ne (diff gt 0)
      echo "wrong even decision at clock edge $&k, pad less VREF $&diff"
      let wrong = wrong + 1
    end
    if abs(diff) le 10e-3
      let small = small + 1
    end
    if abs(diff) le 8e-3
      if prev_e ge 0
        if dec ne prev_e
          let tstart = tce - 5e-12
          meas tran ckq trig v(clk_e) val=$hv rise=1 td=$&tstart targ v(q_e) val=$hv cross=1 td=$&tstart
          let ckq_worst = max(ckq_worst, ckq)
          let ckq_count = ckq_count + 1
        end
      end
    end
  end
  let prev_e = dec

  * odd sampler
  meas tran tco when v(clk_o)=$hv rise=1 td=$&tguess_o
  let ts = tco + aperture
  let tq = tco + 200e-12
  meas tran pad_s find v(dq_pad) at=$&ts
  meas tran ref_s find v(vref) at=$&ts
  meas tran q_s find v(q_o) at=$&tq
  let diff = pad_s - ref_s
  let dec = q_s gt half
  if abs(diff) ge 2e-3
    let judged = judged + 1
    if dec ne (diff gt 0)
      echo "wrong odd decision at clock edge $&k, pad less VREF $&diff"
      let wrong = wrong + 1
    end
    if abs(diff) le 10e-3
      let small = small + 1
    end
    if abs(diff) le 8e-3
      if prev_o ge 0
        if dec ne prev_o
          let tstart = tco - 5e-12
          meas tran ckq trig v(clk_o) val=$hv rise=1 td=$&tstart targ v(q_o) val=$hv cross=1 td=$&tstart
          let ckq_worst = max(ckq_worst, ckq)
          let ckq_count = ckq_count + 1
        end
      end
    end
  end
  let prev_o = dec
  let k = k + 1
end

* a run that judged too few decisions prints no verdict figures
echo "decisions_judged = $&judged"
echo "decisions_small = $&small"
echo "toggles_small = $&ckq_count"
if judged ge 60
  if small ge 12
    echo "decisions_wrong = $&wrong"
    echo "decisions_total = $&judged"
  end
end
if ckq_count ge 3
  let clk_to_q_5mv_ps = 1e12*ckq_worst
  echo "clk_to_q_5mv_ps = $&clk_to_q_5mv_ps"
end

* kickback over the last two clock periods of the first +6 mV hold
meas tran inmax max v(dq_pad) from=5600p to=6100p
meas tran inmin min v(dq_pad) from=5600p to=6100p
meas tran refmax max v(vref) from=5600p to=6100p
meas tran refmin min v(vref) from=5600p to=6100p
let kick_in_mv = 1e3*(inmax - inmin)
let kick_ref_mv = 1e3*(refmax - refmin)
echo "kick_in_mv = $&kick_in_mv"
echo "kick_ref_mv = $&kick_ref_mv"

* pad capacitance of both samplers from the 200 mV step against the quiet cycles before it
* Both windows span two clock periods from the same phase, so the kickback in them cancels,
* and the pad's own settling in the quiet window is taken out with its charge.
meas tran qstep integ i(vsin) from=7950p to=8450p
meas tran qquiet integ i(vsin) from=7450p to=7950p
meas tran vfirst find v(dq_pad) at=7450p
meas tran vbefore find v(dq_pad) at=7950p
meas tran vafter find v(dq_pad) at=8450p
let c_in_pair_ff = 1e15*(qstep - qquiet)/((vafter - vbefore) - (vbefore - vfirst))
echo "c_in_pair_ff = $&c_in_pair_ff"

* even clock input charge on one rising edge
meas tran tclk when v(clk_e)=$hv rise=1 td=9950p
let tfrom = tclk - 60e-12
let tto = tclk + 60e-12
meas tran qclk integ i(vsck) from=$&tfrom to=$&tto
let c_clk_ff = 1e15*qclk/vdd_cs
echo "c_clk_ff = $&c_clk_ff"
.endc
.end
