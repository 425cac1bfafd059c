read retimer testbench
.include header.spice
.include cells.spice

* apply the supply
Vdd vdd 0 {vdd}

* drive the strobe phases, 4 GHz with a burst while rd_en is low, then a static preamble
Vcke cke_src 0 PWL(
+ 0p 0 90p 0 110p {vdd} 215p {vdd} 235p 0 340p 0
+ 360p {vdd} 465p {vdd} 485p 0 590p 0 610p {vdd} 715p {vdd}
+ 735p 0 1240p 0 1260p {vdd} 1365p {vdd} 1385p 0 1490p 0
+ 1510p {vdd} 1615p {vdd} 1635p 0 1740p 0 1760p {vdd} 1865p {vdd}
+ 1885p 0 1990p 0 2010p {vdd} 2115p {vdd} 2135p 0 2240p 0
+ 2260p {vdd} 2365p {vdd} 2385p 0 2490p 0 2510p {vdd} 2615p {vdd}
+ 2635p 0 2740p 0 2760p {vdd} 2865p {vdd} 2885p 0 2990p 0
+ 3010p {vdd} 3115p {vdd} 3135p 0 3240p 0 3260p {vdd} 3365p {vdd}
+ 3385p 0 3490p 0 3510p {vdd} 3615p {vdd} 3635p 0 3740p 0
+ 3760p {vdd} 3865p {vdd} 3885p 0 3990p 0 4010p {vdd} 4115p {vdd}
+ 4135p 0 4240p 0 4260p {vdd} 4365p {vdd} 4385p 0 4490p 0
+ 4510p {vdd} 4615p {vdd} 4635p 0 4740p 0 4760p {vdd} 4865p {vdd}
+ 4885p 0 4990p 0 5010p {vdd} 5115p {vdd} 5135p 0 5240p 0
+ 5260p {vdd} 5365p {vdd} 5385p 0 5490p 0 5510p {vdd} 5615p {vdd}
+ 5635p 0 5740p 0 5760p {vdd} 5865p {vdd} 5885p 0 5990p 0
+ 6010p {vdd} 6115p {vdd} 6135p 0 6240p 0 6260p {vdd} 6365p {vdd}
+ 6385p 0 6490p 0 6510p {vdd} 6615p {vdd} 6635p 0 6740p 0
+ 6760p {vdd} 6865p {vdd} 6885p 0 6990p 0 7010p {vdd} 7115p {vdd}
+ 7135p 0 7240p 0 7260p {vdd} 7365p {vdd} 7385p 0 7490p 0
+ 7510p {vdd} 7615p {vdd} 7635p 0 7740p 0 7760p {vdd} 7865p {vdd}
+ 7885p 0 7990p 0 8010p {vdd} 8115p {vdd} 8135p 0 8240p 0
+ 8260p {vdd} 8365p {vdd} 8385p 0 8490p 0 8510p {vdd} 8615p {vdd}
+ 8635p 0
+ )
Rcke cke_src cke_in 50
Vcko cko_src 0 PWL(
+ 0p {vdd} 90p {vdd} 110p 0 215p 0 235p {vdd} 340p {vdd}
+ 360p 0 465p 0 485p {vdd} 590p {vdd} 610p 0 715p 0
+ 735p {vdd} 1240p {vdd} 1260p 0 1365p 0 1385p {vdd} 1490p {vdd}
+ 1510p 0 1615p 0 1635p {vdd} 1740p {vdd} 1760p 0 1865p 0
+ 1885p {vdd} 1990p {vdd} 2010p 0 2115p 0 2135p {vdd} 2240p {vdd}
+ 2260p 0 2365p 0 2385p {vdd} 2490p {vdd} 2510p 0 2615p 0
+ 2635p {vdd} 2740p {vdd} 2760p 0 2865p 0 2885p {vdd} 2990p {vdd}
+ 3010p 0 3115p 0 3135p {vdd} 3240p {vdd} 3260p 0 3365p 0
+ 3385p {vdd} 3490p {vdd} 3510p 0 3615p 0 3635p {vdd} 3740p {vdd}
+ 3760p 0 3865p 0 3885p {vdd} 3990p {vdd} 4010p 0 4115p 0
+ 4135p {vdd} 4240p {vdd} 4260p 0 4365p 0 4385p {vdd} 4490p {vdd}
+ 4510p 0 4615p 0 4635p {vdd} 4740p {vdd} 4760p 0 4865p 0
+ 4885p {vdd} 4990p {vdd} 5010p 0 5115p 0 5135p {vdd} 5240p {vdd}
+ 5260p 0 5365p 0 5385p {vdd} 5490p {vdd} 5510p 0 5615p 0
+ 5635p {vdd} 5740p {vdd} 5760p 0 5865p 0 5885p {vdd} 5990p {vdd}
+ 6010p 0 6115p 0 6135p {vdd} 6240p {vdd} 6260p 0 6365p 0
+ 6385p {vdd} 6490p {vdd} 6510p 0 6615p 0 6635p {vdd} 6740p {vdd}
+ 6760p 0 6865p 0 6885p {vdd} 6990p {vdd} 7010p 0 7115p 0
+ 7135p {vdd} 7240p {vdd} 7260p 0 7365p 0 7385p {vdd} 7490p {vdd}
+ 7510p 0 7615p 0 7635p {vdd} 7740p {vdd} 7760p 0 7865p 0
+ 7885p {vdd} 7990p {vdd} 8010p 0 8115p 0 8135p {vdd} 8240p {vdd}
+ 8260p 0 8365p 0 8385p {vdd} 8490p {vdd} 8510p 0 8615p 0
+ 8635p {vdd}
+ )
Rcko cko_src cko_in 50

* raise rd_en 250 ps before the first clk_e edge
Vrd rd_src 0 PWL(0 0 990p 0 1010p {vdd})
Rrd rd_src rd_en 50

* drive the sampler outputs, PRBS7 from all ones, changing q_delay after their clock edges
.param q_delay=50p
Vqe qe_src 0 PWL(
+ 0p 0 140p 0 160p {vdd} 390p {vdd} 410p 0 640p 0
+ 660p {vdd} 2290p {vdd} 2310p 0 3790p 0 3810p {vdd} 4040p {vdd}
+ 4060p 0 5290p 0 5310p {vdd} 5790p {vdd} 5810p 0 6790p 0
+ 6810p {vdd} 7040p {vdd} 7060p 0 7290p 0 7310p {vdd} 7540p {vdd}
+ 7560p 0 8290p 0 8310p {vdd}
+ ) td={q_delay-50p}
Rqe qe_src q_e 50
Vqo qo_src 0 PWL(
+ 0p 0 515p 0 535p {vdd} 2165p {vdd} 2185p 0 2915p 0
+ 2935p {vdd} 3165p {vdd} 3185p 0 3665p 0 3685p {vdd} 3915p {vdd}
+ 3935p 0 4415p 0 4435p {vdd} 4915p {vdd} 4935p 0 5165p 0
+ 5185p {vdd} 5665p {vdd} 5685p 0 5915p 0 5935p {vdd} 6165p {vdd}
+ 6185p 0 6415p 0 6435p {vdd} 6915p {vdd} 6935p 0 7165p 0
+ 7185p {vdd} 8165p {vdd} 8185p 0 8415p 0 8435p {vdd}
+ ) td={q_delay-50p}
Rqo qo_src q_o 50

* buffer the clocks for the retimer started at div_e=0 and div_o=0
Nbe1_low_n low_cke_n cke_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbe1_low_p low_cke_n cke_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbe2_low_n low_clk_e low_cke_n 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbe2_low_p low_clk_e low_cke_n vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbo1_low_n low_cko_n cko_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbo1_low_p low_cko_n cko_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbo2_low_n low_clk_o low_cko_n 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbo2_low_p low_clk_o low_cko_n vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Xlow q_e q_o low_clk_e low_clk_o rd_en low_rdata0 low_rdata1 low_rdata2 low_rdata3 low_rclk vdd 0 retimer
* load each output with 40 um of wire and a 2 fF flop
Clow_w0 low_rdata0 0 {8f*cap_scale*wire_scale + 2f}
Clow_w1 low_rdata1 0 {8f*cap_scale*wire_scale + 2f}
Clow_w2 low_rdata2 0 {8f*cap_scale*wire_scale + 2f}
Clow_w3 low_rdata3 0 {8f*cap_scale*wire_scale + 2f}
Clow_wck low_rclk 0 {8f*cap_scale*wire_scale + 2f}

* buffer the clocks for the retimer started at div_e=vdd and div_o=vdd
Nbe1_high_n high_cke_n cke_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbe1_high_p high_cke_n cke_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbe2_high_n high_clk_e high_cke_n 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbe2_high_p high_clk_e high_cke_n vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbo1_high_n high_cko_n cko_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbo1_high_p high_cko_n cko_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nbo2_high_n high_clk_o high_cko_n 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Nbo2_high_p high_clk_o high_cko_n vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7
Xhigh q_e q_o high_clk_e high_clk_o rd_en high_rdata0 high_rdata1 high_rdata2 high_rdata3 high_rclk vdd 0 retimer
* load each output with 40 um of wire and a 2 fF flop
Chigh_w0 high_rdata0 0 {8f*cap_scale*wire_scale + 2f}
Chigh_w1 high_rdata1 0 {8f*cap_scale*wire_scale + 2f}
Chigh_w2 high_rdata2 0 {8f*cap_scale*wire_scale + 2f}
Chigh_w3 high_rdata3 0 {8f*cap_scale*wire_scale + 2f}
Chigh_wck high_rclk 0 {8f*cap_scale*wire_scale + 2f}

* start the divider each way
* Skip the operating point (uic), because with .ic on these latches it
* fails to converge at tt and ff. Every other node then starts at 0 V.
.ic v(xlow.div_e)=0 v(xlow.div_o)=0 v(xhigh.div_e)={vdd} v(xhigh.div_o)={vdd}

.tran 1p 8.4n uic

.control
run

* list the expected bits, bit 0 sampled on the first clk_e edge after rd_en
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
let vmid = v(vdd)[0]/2
let nibbles = length(expected)/4

* sample every nibble at rclk rising and find the data edges around it
* Scratch measurements go to /dev/null to keep the figures clean.
* The first two rclk rises after rd_en carry no data, so nibble n is taken
* on rise n+3.
let setup = 1
let hold = 1
foreach start low high
  let wrong = 0
  let checked = 0
  let n = 0
  while n < nibbles
    let edge = n + 3
    meas tran t_edge when v({$start}_rclk)=$&vmid rise=$&edge td=1n > /dev/null
    let t_before = t_edge - 480p
    let t_after = t_edge + 480p
    let bit = 0
    foreach out rdata0 rdata1 rdata2 rdata3
      let index = 4*n + bit
      let want = expected[index]
      meas tran level find v({$start}_{$out}) at=$&t_edge > /dev/null
      if abs((level > vmid) - want) > 0.5
        let wrong = wrong + 1
      end
      meas tran top max v({$start}_{$out}) from=$&t_before to=$&t_edge > /dev/null
      meas tran bottom min v({$start}_{$out}) from=$&t_before to=$&t_edge > /dev/null
      if (top > vmid) & (bottom < vmid)
        meas tran t_cross when v({$start}_{$out})=$&vmid td=$&t_before cross=1 > /dev/null
        if t_edge - t_cross < setup
          let setup = t_edge - t_cross
        end
      end
      meas tran top max v({$start}_{$out}) from=$&t_edge to=$&t_after > /dev/null
      meas tran bottom min v({$start}_{$out}) from=$&t_edge to=$&t_after > /dev/null
      if (top > vmid) & (bottom < vmid)
        meas tran t_cross when v({$start}_{$out})=$&vmid td=$&t_edge cross=1 > /dev/null
        if t_cross - t_edge < hold
          let hold = t_cross - t_edge
        end
      end
      let bit = bit + 1
    end
    let checked = checked + 1
    let n = n + 1
  end
  echo "bit_errors_{$start} = $&wrong"
  echo "nibbles_checked_{$start} = $&checked"
end

* report the figures
let setup_ps = setup*1e12
let hold_ps = hold*1e12
echo "rdata_setup_ps = $&setup_ps"
echo "rdata_hold_ps = $&hold_ps"
.endc
.end
