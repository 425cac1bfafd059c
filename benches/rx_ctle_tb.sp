read equaliser testbench on the lane's pad network
.include header.spice
.include cells.spice
.csparam vdd_cs={vdd}

* The VREF tree's unselected branches and the capacitor nodes of the boost switches that are off
* have no DC path, and the operating point at ff then ends in NaN. 1 nS to ground gives them one.
.option rshunt=1e9

* supplies, the equaliser on its own source
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vdd_ctle vdd_ctle 0 {vdd}

* controls through 50 ohm: enabled, default boost code 2
Ven en_src 0 {vdd}
Ren en_src en 50
Vboost0 boost0_src 0 0
Rboost0 boost0_src boost0 50
Vboost1 boost1_src 0 {vdd}
Rboost1 boost1_src boost1 50

* read VREF at code 64, about VDDQ/4 at every corner, and its 15 um wire
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 0
Vc6 c6_src 0 {vdd}
Rc0 c0_src c0 50
Rc1 c1_src c1 50
Rc2 c2_src c2 50
Rc3 c3_src c3 50
Rc4 c4_src c4 50
Rc5 c5_src c5 50
Rc6 c6_src c6 50
Xvref c0 c1 c2 c3 c4 c5 c6 vref vdd vddq 0 vref_dac
Cwvref vref 0 {3f*cap_scale*wire_scale}

* pad: the bench DRAM's 40 ohm source, the driver's termination as its 40 ohm equivalent,
* 200 fF of pad and ESD and the 25 um wire. The termination and source stay nominal and quiet,
* so the noise below is the receiver's own.
* The pad sits 10 mV above VREF, so that the sampler whose clock is high has decided a side.
.param vref_code64={vddq*(0.1+0.3*64/127)}
Vpad pad_src 0 dc {2*(vref_code64+0.010)} ac 1
Rdram pad_src pad 40 noisy=0
Rterm pad 0 40 noisy=0
Cpad pad 0 200f
Cwpad pad 0 {5f*cap_scale*wire_scale}
Vsense pad pad_in 0

* equaliser and both samplers as the lane places them
Xctle pad_in vref boost0 boost1 en outp outn vdd_ctle 0 rx_ctle
Xsample_e outp outn clk_e q_e qb_e vdd 0 sampler
Xsample_o outp outn clk_o q_o qb_o vdd 0 sampler
Cq_e q_e 0 1.5f
Cq_o q_o 0 1.5f

* 4 GHz strobe through 50 ohm with 20 ps edges into the strobe buffer, its spine and the byte's
* other fourteen sampler clocks. The operating point and .ac see the clock at rest, one sampler
* in reset and the other decided, as each is half the time.
Vclk clk_src 0 pulse(0 {vdd} 300p 33.33p 33.33p 91.67p 250p)
Rclk clk_src clk_in 50
Xbuf clk_in clk_e clk_o vdd 0 dqs_buf
Cwspine_e clk_e 0 {24f*cap_scale*wire_scale}
Cwspine_o clk_o 0 {24f*cap_scale*wire_scale}
Xclock_load_e clk_e vdd 0 sampler_clock_load copies=7
Xclock_load_o clk_o vdd 0 sampler_clock_load copies=7

.control
set wr_vecnames

* operating point
op
let output_cm_v = (v(outp) + v(outn)) / 2
let diff_mv = 1e3 * (v(outp) - v(outn))
let pad_less_vref_mv = 1e3 * (v(pad) - v(vref))
let current_ma = -1e3 * i(vdd_ctle)
echo "vref_v = $&v(vref)"
echo "pad_less_vref_mv = $&pad_less_vref_mv"
echo "output_cm_v = $&output_cm_v"
echo "diff_mv = $&diff_mv"
echo "current_ma = $&current_ma"
echo "mid_p_v = $&v(xctle.mid_p)"
echo "src1_pad_v = $&v(xctle.src1_pad)"
echo "src2_p_v = $&v(xctle.src2_p)"

* transfer from the pad to outp less outn
ac dec 20 1e7 4e10
let h = (v(outp) - v(outn)) / v(pad)
meas ac gain_dc find vm(h) at=1e7
meas ac gain_4ghz find vm(h) at=4e9
meas ac gain_peak max vm(h)
let boost_db = 20 * log10(gain_4ghz / gain_dc)
echo "boost_db = $&boost_db"
set gain_dc_text = "$&gain_dc"
let y = i(vsense) / v(pad)
let cin = imag(y) / (2 * pi * frequency)
meas ac cin_3ghz find cin at=3e9
let cin_ff = 1e15 * cin_3ghz
echo "cin_ff = $&cin_ff"
wrdata rx_ctle_ac.dat vdb(h) vp(h)

* noise at the even sampler's gates, to 40 GHz, and referred to the pad through the DC gain
noise v(xsample_e.in_gate, xsample_e.ref_gate) vpad dec 20 1e6 4e10
setplot previous
wrdata rx_ctle_noise.dat onoise_spectrum
setplot next
let noise_out_mv = 1e3 * onoise_total
let noise_ctle_pad_mv = noise_out_mv / $gain_dc_text
echo "noise_out_mv_rms = $&noise_out_mv"
echo "noise_ctle_pad_mv_rms = $&noise_ctle_pad_mv"
.endc
.end
