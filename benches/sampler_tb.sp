sampler testbench
.include header.spice
.include cells.spice
.csparam vdd_cs={vdd}
.csparam vddq_cs={vddq}

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* estimated loads, per sampler clock input and per retimer input
.param cclk_est=2.5f
.param cq_est=1f

* read vref at code 64, the code nearest vddq/4
.param vref_ideal={vddq*(0.1+0.3*64/127)}
.csparam vref_ideal_cs={vddq*(0.1+0.3*64/127)}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 {vdd}
Xdac c0 c1 c2 c3 c4 c5 c6 ref vdd vddq 0 vref_dac
Cref ref 0 {3f*cap_scale*wire_scale}

* 4 GHz strobe pair through 50 ohm
Vcke cke_src 0 pulse(0 {vdd} 60p 20p 20p 105p 250p)
Vcko cko_src 0 pulse({vdd} 0 60p 20p 20p 105p 250p)
Rcke cke_src cke_in 50
Rcko cko_src cko_in 50

* bench strobe buffer, one per phase
Nbe1p cke_mid cke_in vdd vdd pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=1.04e-6 psej=1.04e-6
Nbe1n cke_mid cke_in 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=0.52e-6 psej=0.52e-6
Nbe2p clk_e cke_mid vdd vdd pmos_rvt nfin=4 nf=10 adej=40e-15 asej=40e-15 pdej=5.2e-6 psej=5.2e-6
Nbe2n clk_e cke_mid 0 0 nmos_rvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=4.16e-6 psej=4.16e-6
Nbo1p cko_mid cko_in vdd vdd pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=1.04e-6 psej=1.04e-6
Nbo1n cko_mid cko_in 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=0.52e-6 psej=0.52e-6
Nbo2p clk_o cko_mid vdd vdd pmos_rvt nfin=4 nf=10 adej=40e-15 asej=40e-15 pdej=5.2e-6 psej=5.2e-6
Nbo2n clk_o cko_mid 0 0 nmos_rvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=4.16e-6 psej=4.16e-6

* spine wire and the other seven samplers on each phase
Cspe clk_e 0 {24f*cap_scale*wire_scale+7*cclk_est}
Cspo clk_o 0 {24f*cap_scale*wire_scale+7*cclk_est}

* read data at the pad, 125 ps bits centred on the even and odd sampling edges
Vdq dq_src 0 pwl(
+ 0p {vref_ideal+0.05} 170.5p {vref_ideal+0.05} 190.5p {vref_ideal-0.05}
+ 295.5p {vref_ideal-0.05} 315.5p {vref_ideal+0.1} 420.5p {vref_ideal+0.1}
+ 440.5p {vref_ideal-0.1} 545.5p {vref_ideal-0.1} 565.5p {vref_ideal-0.005}
+ 670.5p {vref_ideal-0.005} 690.5p {vref_ideal+0.005} 795.5p {vref_ideal+0.005}
+ 815.5p {vref_ideal+0.005} 920.5p {vref_ideal+0.005} 940.5p {vref_ideal-0.005}
+ 1045.5p {vref_ideal-0.005} 1065.5p {vref_ideal+0.005} 1170.5p {vref_ideal+0.005}
+ 1190.5p {vref_ideal-0.005} 1295.5p {vref_ideal-0.005} 1315.5p {vref_ideal-0.005}
+ 1420.5p {vref_ideal-0.005} 1440.5p {vref_ideal+0.005} 1545.5p {vref_ideal+0.005}
+ 1565.5p {vref_ideal-0.005} 1670.5p {vref_ideal-0.005} 1690.5p {vref_ideal+0.005}
+ 1795.5p {vref_ideal+0.005} 1815.5p {vref_ideal-0.1} 1920.5p {vref_ideal-0.1}
+ 1940.5p {vref_ideal+0.1} 2045.5p {vref_ideal+0.1} 2065.5p {vref_ideal+0.005}
+ 2170.5p {vref_ideal+0.005} 2190.5p {vref_ideal-0.005} 2295.5p {vref_ideal-0.005}
+ 2315.5p {vref_ideal+0.1} 2420.5p {vref_ideal+0.1} 2440.5p {vref_ideal-0.1}
+ 2545.5p {vref_ideal-0.1} 2565.5p {vref_ideal+0.005} 2670.5p {vref_ideal+0.005}
+ 2690.5p {vref_ideal-0.005} 2795.5p {vref_ideal-0.005} 2815.5p {vref_ideal-0.1}
+ 2920.5p {vref_ideal-0.1} 2940.5p {vref_ideal+0.1} 3045.5p {vref_ideal+0.1}
+ 3065.5p {vref_ideal-0.005} 3170.5p {vref_ideal-0.005} 3190.5p {vref_ideal+0.005}
+ 3295.5p {vref_ideal+0.005} 3315.5p {vref_ideal+0.05} 3420.5p {vref_ideal+0.05}
+ 3440.5p {vref_ideal-0.05} 3545.5p {vref_ideal-0.05} 3565.5p {vref_ideal+0.05}
+ 3670.5p {vref_ideal+0.05} 3690.5p {vref_ideal+0.05} 3795.5p {vref_ideal+0.05}
+ 3815.5p {vref_ideal+0.05} 3920.5p {vref_ideal+0.05} 3940.5p {vref_ideal+0.05}
+ 4045.5p {vref_ideal+0.05} 4065.5p {vref_ideal+0.05} 4170.5p {vref_ideal+0.05}
+ 4190.5p {vref_ideal+0.05} 4295.5p {vref_ideal+0.05} 4315.5p {vref_ideal+0.05}
+ 4420.5p {vref_ideal+0.05} 4440.5p {vref_ideal+0.05} 4545.5p {vref_ideal+0.05}
+ 4565.5p {vref_ideal+0.05} 4670.5p {vref_ideal+0.05} 4690.5p {vref_ideal+0.05}
+ 4795.5p {vref_ideal+0.05} 4815.5p {vref_ideal-0.05} 4920.5p {vref_ideal-0.05}
+ 4940.5p {vref_ideal-0.05} 5045.5p {vref_ideal-0.05} 5065.5p {vref_ideal-0.05}
+ 5170.5p {vref_ideal-0.05} 5190.5p {vref_ideal-0.05} 5295.5p {vref_ideal-0.05}
+ 5315.5p {vref_ideal-0.05} 5420.5p {vref_ideal-0.05} 5440.5p {vref_ideal-0.05}
+ 5545.5p {vref_ideal-0.05} 5565.5p {vref_ideal-0.05} 5670.5p {vref_ideal-0.05}
+ 5690.5p {vref_ideal-0.05} 5805.5p {vref_ideal-0.05}
+ )
Rdq dq_src pad 50
Cpad pad 0 200f
Cpw pad 0 {5f*cap_scale*wire_scale}
Vsin pad in 0

* even and odd samplers on the pad
Vsck clk_e clk_dut 0
Xeven in ref clk_dut q_e qb_e vdd 0 sampler
Xodd in ref clk_o q_o qb_o vdd 0 sampler
Cqe q_e 0 {cq_est}
Cqbe qb_e 0 0.3f
Cqo q_o 0 {cq_est}
Cqbo qb_o 0 0.3f


.tran 0.5p 5868p
.control
run
let half = 0.5*vdd_cs
set hv = "$&half"

* check every decision, just after it and again just before the next one
compose want_e values 1 1 0 1 1 0 0 0 1 1 1 0 0 1
compose want_o values 0 0 1 0 0 1 1 1 0 0 0 1 1 0
echo "checking 28 decisions at two times each"
let wrong = 0
let k = 1
while k < 14
  let tev = 1.18e-10 + 2.5e-10*k
  let tov = tev + 1.25e-10
  let te1 = tev + 120e-12
  let te2 = tev + 240e-12
  let to1 = tov + 120e-12
  let to2 = tov + 240e-12
  meas tran qe1 find v(q_e) at=$&te1
  meas tran qe2 find v(q_e) at=$&te2
  meas tran qo1 find v(q_o) at=$&to1
  meas tran qo2 find v(q_o) at=$&to2
  let miss = abs((qe1 gt half) - want_e[k]) + abs((qe2 gt half) - want_e[k]) + abs((qo1 gt half) - want_o[k]) + abs((qo2 gt half) - want_o[k])
  if miss gt 0
    echo "wrong decision at bit pair $&k"
  end
  let wrong = wrong + miss
  let k = k + 1
end
echo "decisions_wrong = $&wrong"
echo "decisions_total = 52"

* clock to output at 5 mV, every decision that toggles q
meas tran ckq_e2 trig v(clk_dut) val=$hv rise=1 td=578p targ v(q_e) val=$hv fall=1 td=578p
meas tran ckq_e3 trig v(clk_dut) val=$hv rise=1 td=828p targ v(q_e) val=$hv rise=1 td=828p
meas tran ckq_e5 trig v(clk_dut) val=$hv rise=1 td=1328p targ v(q_e) val=$hv fall=1 td=1328p
meas tran ckq_e8 trig v(clk_dut) val=$hv rise=1 td=2078p targ v(q_e) val=$hv rise=1 td=2078p
meas tran ckq_o2 trig v(clk_o) val=$hv rise=1 td=703p targ v(q_o) val=$hv rise=1 td=703p
meas tran ckq_o3 trig v(clk_o) val=$hv rise=1 td=953p targ v(q_o) val=$hv fall=1 td=953p
meas tran ckq_o5 trig v(clk_o) val=$hv rise=1 td=1453p targ v(q_o) val=$hv rise=1 td=1453p
meas tran ckq_o8 trig v(clk_o) val=$hv rise=1 td=2203p targ v(q_o) val=$hv fall=1 td=2203p
let clk_to_q_5mv_ps = 1e12*max(max(max(max(max(max(max(ckq_e2, ckq_e3), ckq_e5), ckq_e8), ckq_o2), ckq_o3), ckq_o5), ckq_o8)
echo "clk_to_q_5mv_ps = $&clk_to_q_5mv_ps"

* output levels
meas tran qmax max v(q_e) from=368p to=5848p
meas tran qmin min v(q_e) from=368p to=5848p
let q_swing_v = qmax - qmin
echo "q_swing_v = $&q_swing_v"

* kickback and vref over quiet cycles
meas tran inmax max v(in) from=3598p to=4348p
meas tran inmin min v(in) from=3598p to=4348p
meas tran refmax max v(ref) from=3598p to=4348p
meas tran refmin min v(ref) from=3598p to=4348p
meas tran refavg avg v(ref) from=3598p to=4348p
meas tran refs1 find v(ref) when v(clk_dut)=$hv rise=15
meas tran refs2 find v(ref) when v(clk_o)=$hv rise=15
meas tran ins1 find v(in) when v(clk_dut)=$hv rise=15
meas tran ins2 find v(in) when v(clk_o)=$hv rise=15
let kick_in_mv = 1e3*(inmax - inmin)
let kick_ref_mv = 1e3*(refmax - refmin)
let ref_avg_error_mv = 1e3*(refavg - vref_ideal_cs)
let ref_sample_error_mv = 1e3*(0.5*(refs1 + refs2) - vref_ideal_cs)
let kick_offset_mv = 1e3*(0.5*(ins1 + ins2) - vref_ideal_cs - 0.05) - ref_sample_error_mv
echo "kick_in_mv = $&kick_in_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "ref_avg_error_mv = $&ref_avg_error_mv"
echo "ref_sample_error_mv = $&ref_sample_error_mv"
echo "kick_offset_mv = $&kick_offset_mv"

* pad capacitance of both samplers from a 100 mV step against a quiet stretch
* Both windows span two clock periods from the same phase, so the kickback of every
* evaluation and reset inside them cancels.
meas tran qstep integ i(vsin) from=4795.5p to=5295.5p
meas tran qquiet integ i(vsin) from=4045.5p to=4545.5p
let c_in_pair_ff = 1e15*(qquiet - qstep)/0.1
echo "c_in_pair_ff = $&c_in_pair_ff"

* clock input charge on one rising edge
meas tran qclk integ i(vsck) from=3838p to=3958p
let c_clk_ff = 1e15*qclk/vdd_cs
echo "c_clk_ff = $&c_clk_ff"
.endc
.end
