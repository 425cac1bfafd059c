ser4 and qclk_buf testbench
.include header.spice
.include cells.spice

* Nibble launch relative to the 50 % point of each ck_in0 rising edge, and the nominal
* delay from ck_in0 to the first bit at dout, used only to place the +-60 ps search
* windows for the dout edges.
.param launch=0
.param latnom=580p
.csparam launch={launch}
.csparam latnom={latnom}
.csparam vsup={vdd}

* supplies, split to report each block's power
* Ramp the supplies and the first nibble up from 0 V. The operating point of the full deck
* does not converge with the ASAP7 models, and the ramp gives a trivial one.
Vdd_clk vdd_clk 0 pwl(0 0 50p {vdd})
Vdd_ser vdd_ser 0 pwl(0 0 50p {vdd})
Vdd_drv vdd_drv 0 pwl(0 0 50p {vdd})
Vddq vddq 0 pwl(0 0 50p {vddq})

* 2 GHz phases through 50 ohm, ck_inK crossing 50 % at 200 ps + K x 125 ps
Vck0 ck_src0 0 pulse(0 {vdd} 190p 20p 20p 230p 500p)
Vck1 ck_src1 0 pulse(0 {vdd} 315p 20p 20p 230p 500p)
Vck2 ck_src2 0 pulse(0 {vdd} 440p 20p 20p 230p 500p)
Vck3 ck_src3 0 pulse(0 {vdd} 565p 20p 20p 230p 500p)
Rck0 ck_src0 ck_in0 50
Rck1 ck_src1 ck_in1 50
Rck2 ck_src2 ck_in2 50
Rck3 ck_src3 ck_in3 50

* nibble of PRBS7 (x^7 + x^6 + 1, seed all ones), one nibble each 500 ps from 200 ps,
* nibbles: 1111 1110 0000 0100 0001 1000 0101 0001 1110 0100 0101 1001 1101 0100 1111 1010 0001 1100 0100 1001 1011 0101
Vd0 d0_src 0 pwl(0 0 50p {vdd}
+ {1190p+launch} {vdd} {1210p+launch} 0 {2690p+launch} 0 {2710p+launch} {vdd} {3190p+launch} {vdd} {3210p+launch} 0
+ {4190p+launch} 0 {4210p+launch} {vdd} {4690p+launch} {vdd} {4710p+launch} 0 {5690p+launch} 0 {5710p+launch} {vdd}
+ {6690p+launch} {vdd} {6710p+launch} 0 {7190p+launch} 0 {7210p+launch} {vdd} {8190p+launch} {vdd} {8210p+launch} 0
+ {8690p+launch} 0 {8710p+launch} {vdd} {9190p+launch} {vdd} {9210p+launch} 0 {9690p+launch} 0 {9710p+launch} {vdd}
+ {10690p+launch} {vdd} {10710p+launch} 0)
Vd1 d1_src 0 pwl(0 0 50p {vdd}
+ {1190p+launch} {vdd} {1210p+launch} 0 {1690p+launch} 0 {1710p+launch} {vdd} {2190p+launch} {vdd} {2210p+launch} 0
+ {3190p+launch} 0 {3210p+launch} {vdd} {3690p+launch} {vdd} {3710p+launch} 0 {4190p+launch} 0 {4210p+launch} {vdd}
+ {5690p+launch} {vdd} {5710p+launch} 0 {6190p+launch} 0 {6210p+launch} {vdd} {7690p+launch} {vdd} {7710p+launch} 0
+ {8690p+launch} 0 {8710p+launch} {vdd} {9690p+launch} {vdd} {9710p+launch} 0 {10690p+launch} 0 {10710p+launch} {vdd})
Vd2 d2_src 0 pwl(0 0 50p {vdd}
+ {1190p+launch} {vdd} {1210p+launch} 0 {4190p+launch} 0 {4210p+launch} {vdd} {4690p+launch} {vdd} {4710p+launch} 0
+ {7190p+launch} 0 {7210p+launch} {vdd} {8190p+launch} {vdd} {8210p+launch} 0 {10190p+launch} 0 {10210p+launch} {vdd}
+ {10690p+launch} {vdd} {10710p+launch} 0)
Vd3 d3_src 0 pwl(0 0 50p {vdd}
+ {690p+launch} {vdd} {710p+launch} 0 {2190p+launch} 0 {2210p+launch} {vdd} {2690p+launch} {vdd} {2710p+launch} 0
+ {3190p+launch} 0 {3210p+launch} {vdd} {4190p+launch} {vdd} {4210p+launch} 0 {5190p+launch} 0 {5210p+launch} {vdd}
+ {6690p+launch} {vdd} {6710p+launch} 0 {7190p+launch} 0 {7210p+launch} {vdd} {7690p+launch} {vdd} {7710p+launch} 0
+ {8190p+launch} 0 {8210p+launch} {vdd} {8690p+launch} {vdd} {8710p+launch} 0 {9690p+launch} 0 {9710p+launch} {vdd})
Rd0 d0_src d0 50
Rd1 d1_src d1 50
Rd2 d2_src d2 50
Rd3 d3_src d3 50

* blocks under test
Xclk ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd_clk 0 qclk_buf
Xser d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 dout vdd_ser 0 ser4

* clock spine, 50 um at 0.20 fF/um on each phase
Csp0 ck0 0 {50*0.20f*cap_scale*wire_scale}
Csp1 ck1 0 {50*0.20f*cap_scale*wire_scale}
Csp2 ck2 0 {50*0.20f*cap_scale*wire_scale}
Csp3 ck3 0 {50*0.20f*cap_scale*wire_scale}
Cspb0 ckb0 0 {50*0.20f*cap_scale*wire_scale}
Cspb1 ckb1 0 {50*0.20f*cap_scale*wire_scale}
Cspb2 ckb2 0 {50*0.20f*cap_scale*wire_scale}
Cspb3 ckb3 0 {50*0.20f*cap_scale*wire_scale}

* driver as the load, enabled at a mid code into 40 ohm, dout wire as a local net
Cwd dout 0 {0.15f*cap_scale*wire_scale}
Xdrv dout vdd_drv 0 0 0 0 0 0 0 vdd_drv 0 0 0 0 0 0 vdd_drv pad vdd_drv vddq 0 lvstl_drv
Cpad pad 0 {25*0.20f*cap_scale*wire_scale}
Rterm pad 0 40

.tran 0.5p 11.8n
.control
run

* thresholds and the expected bit stream
let vmid = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let tc0 = 200p
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let first = 8
let last = 87

* find every dout edge near its nominal place
let tcross = vector(88)*0 - 1
let edge_rise = 0
let edge_fall = 0
let glitch = 0
let j = first
while j <= last
  let n = floor(j/4)
  let k = j - 4*n
  let tlo = tc0 + n*500p + latnom + k*125p - 60p
  let thi = tlo + 120p
  if bits[j] ne bits[j-1]
    if bits[j] eq 1
      meas tran tx when v(dout)=$&vmid rise=1 from=$&tlo to=$&thi
      meas tran ta when v(dout)=$&v20 rise=1 from=$&tlo to=$&thi
      meas tran tb when v(dout)=$&v80 rise=1 from=$&tlo to=$&thi
      let edge_rise = max(edge_rise, tb - ta)
    else
      meas tran tx when v(dout)=$&vmid fall=1 from=$&tlo to=$&thi
      meas tran ta when v(dout)=$&v80 fall=1 from=$&tlo to=$&thi
      meas tran tb when v(dout)=$&v20 fall=1 from=$&tlo to=$&thi
      let edge_fall = max(edge_fall, tb - ta)
    end
    let tcross[j] = tx
  else
    meas tran vlow min v(dout) from=$&tlo to=$&thi
    meas tran vhigh max v(dout) from=$&tlo to=$&thi
    if bits[j] eq 1
      let glitch = max(glitch, vsup - vlow)
    else
      let glitch = max(glitch, vhigh)
    end
  end
  let j = j + 1
end

* place each boundary from its rising and falling edges, then take slot widths
* between boundaries, so that duty-cycle distortion stays out of the slot spread
let osum = vector(8)*0
let ocnt = vector(8)*0
let wmin = 1
let j = first
while j <= last
  let n = floor(j/4)
  let k = j - 4*n
  if tcross[j] gt 0
    let edge_class = k + 4*bits[j]
    let osum[edge_class] = osum[edge_class] + tcross[j] - (tc0 + n*500p + k*125p)
    let ocnt[edge_class] = ocnt[edge_class] + 1
    if (j lt last) and (tcross[j+1] gt 0)
      let wmin = min(wmin, tcross[j+1] - tcross[j])
    end
  end
  let j = j + 1
end
let edge_offset = osum/ocnt
let boundary = vector(5)
let k = 0
while k < 4
  let boundary[k] = 0.5*(edge_offset[k] + edge_offset[k+4])
  let k = k + 1
end
let boundary[4] = boundary[0]
let slot = vector(4)
let k = 0
while k < 4
  let slot[k] = 125p + boundary[k+1] - boundary[k]
  let k = k + 1
end
let dcd = 2*(mean(edge_offset[0,3]) - mean(edge_offset[4,7]))
let latency = boundary[0] - launch

* sample each bit at its slot centre
let errors = 0
let j = first
while j <= last
  let n = floor(j/4)
  let k = j - 4*n
  let tsample = tc0 + n*500p + boundary[0] + k*125p + 62.5p
  meas tran vbit find v(dout) at=$&tsample
  if (vbit gt vmid) ne (bits[j] eq 1)
    let errors = errors + 1
  end
  let j = j + 1
end

* phase error of the eight buffered clocks in one cycle
let cs = tc0 + 12*500p
let offset = vector(16)
let pair = 0
let idx = 0
foreach node ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3
  let k = idx - 4*floor(idx/4)
  let trise = cs + k*125p + (idx ge 4)*250p
  let tfall = cs + k*125p + (idx lt 4)*250p
  let tlo = trise - 30p
  let thi = trise + 95p
  meas tran tr when v($node)=$&vmid rise=1 from=$&tlo to=$&thi
  let tlo = tfall - 30p
  let thi = tfall + 95p
  meas tran tf when v($node)=$&vmid fall=1 from=$&tlo to=$&thi
  let offset[2*idx] = tr - trise
  let offset[2*idx+1] = tf - tfall
  let idx = idx + 1
end
let k = 0
while k < 4
  let pair = max(pair, abs(offset[2*k] - offset[2*k+9]))
  let pair = max(pair, abs(offset[2*k+1] - offset[2*k+8]))
  let k = k + 1
end
let tlo = cs - 30p
let thi = cs + 95p
meas tran ta when v(ck0)=$&v20 rise=1 from=$&tlo to=$&thi
meas tran tb when v(ck0)=$&v80 rise=1 from=$&tlo to=$&thi

* supply power over the checked nibbles
let tp0 = tc0 + 2*500p
let tp1 = tc0 + 20*500p
meas tran iclk avg i(Vdd_clk) from=$&tp0 to=$&tp1
meas tran iser avg i(Vdd_ser) from=$&tp0 to=$&tp1

* report
let dout_rise_ps = edge_rise*1e12
let dout_fall_ps = edge_fall*1e12
let slot0_ps = slot[0]*1e12
let slot1_ps = slot[1]*1e12
let slot2_ps = slot[2]*1e12
let slot3_ps = slot[3]*1e12
let slot_spread_ps = (vecmax(slot) - vecmin(slot))*1e12
let slot_min_ps = wmin*1e12
let dout_dcd_ps = dcd*1e12
let latency_ps = latency*1e12
let glitch_mv = glitch*1e3
let bits_checked = last - first + 1
let bit_errors = errors
let qclk_phase_err_ps = (vecmax(offset) - vecmin(offset))*1e12
let qclk_delay_ps = mean(offset)*1e12
let qclk_pair_skew_ps = pair*1e12
let qclk_edge_ps = (tb - ta)*1e12
let qclk_fj_per_bit = -iclk*vsup*125p*1e15
let ser4_fj_per_bit = -iser*vsup*125p*1e15
echo "dout_rise_ps = $&dout_rise_ps"
echo "dout_fall_ps = $&dout_fall_ps"
echo "slot0_ps = $&slot0_ps"
echo "slot1_ps = $&slot1_ps"
echo "slot2_ps = $&slot2_ps"
echo "slot3_ps = $&slot3_ps"
echo "slot_spread_ps = $&slot_spread_ps"
echo "slot_min_ps = $&slot_min_ps"
echo "dout_dcd_ps = $&dout_dcd_ps"
echo "latency_ps = $&latency_ps"
echo "glitch_mv = $&glitch_mv"
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&bit_errors"
echo "qclk_phase_err_ps = $&qclk_phase_err_ps"
echo "qclk_pair_skew_ps = $&qclk_pair_skew_ps"
echo "qclk_delay_ps = $&qclk_delay_ps"
echo "qclk_edge_ps = $&qclk_edge_ps"
echo "qclk_fj_per_bit = $&qclk_fj_per_bit"
echo "ser4_fj_per_bit = $&ser4_fj_per_bit"
.endc
.end
