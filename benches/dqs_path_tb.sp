strobe path testbench
.include header.spice
.include cells.spice
Vvdd vdd 0 pwl(0 0 50p {vdd})
Vvss vss 0 0
Ven enable vss pwl(0 0 2e-10 0 2.33e-10 {vdd})
Ren enable rd_en 50
Vin samp_in vss 0.13
Vref samp_ref vss 0.12
* code 0
Vt0 srct0 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc0 srcc0 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt0 srct0 padt0 40
Rc0 srcc0 padc0 40
Cpt0 padt0 vss 200f
Cpc0 padc0 vss 200f
Xrx0 padt0 padc0 rd_en rx0 vdd vss dqs_rx
Xco0 rx0 vss vss vss vss co0 vdd vss dly_coarse
Xfi0 co0 vss vss vss vss fi0 vdd vss dly_fine
Xbu0 fi0 clke0 clko0 vdd vss dqs_buf
Cwr0 rx0 vss {0.15f*cap_scale*wire_scale}
Cwc0 co0 vss {0.15f*cap_scale*wire_scale}
Cwf0 fi0 vss {0.15f*cap_scale*wire_scale}
Cspine_e0 clke0 vss {24f*cap_scale*wire_scale}
Cspine_o0 clko0 vss {24f*cap_scale*wire_scale}
Xse0_0 samp_in samp_ref clke0 qe0_0 qbe0_0 vdd vss sampler
Xse0_1 samp_in samp_ref clke0 qe0_1 qbe0_1 vdd vss sampler
Xse0_2 samp_in samp_ref clke0 qe0_2 qbe0_2 vdd vss sampler
Xse0_3 samp_in samp_ref clke0 qe0_3 qbe0_3 vdd vss sampler
Xse0_4 samp_in samp_ref clke0 qe0_4 qbe0_4 vdd vss sampler
Xse0_5 samp_in samp_ref clke0 qe0_5 qbe0_5 vdd vss sampler
Xse0_6 samp_in samp_ref clke0 qe0_6 qbe0_6 vdd vss sampler
Xse0_7 samp_in samp_ref clke0 qe0_7 qbe0_7 vdd vss sampler
Xso0_0 samp_in samp_ref clko0 qo0_0 qbo0_0 vdd vss sampler
Xso0_1 samp_in samp_ref clko0 qo0_1 qbo0_1 vdd vss sampler
Xso0_2 samp_in samp_ref clko0 qo0_2 qbo0_2 vdd vss sampler
Xso0_3 samp_in samp_ref clko0 qo0_3 qbo0_3 vdd vss sampler
Xso0_4 samp_in samp_ref clko0 qo0_4 qbo0_4 vdd vss sampler
Xso0_5 samp_in samp_ref clko0 qo0_5 qbo0_5 vdd vss sampler
Xso0_6 samp_in samp_ref clko0 qo0_6 qbo0_6 vdd vss sampler
Xso0_7 samp_in samp_ref clko0 qo0_7 qbo0_7 vdd vss sampler
* code 15
Vt1 srct1 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc1 srcc1 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt1 srct1 padt1 40
Rc1 srcc1 padc1 40
Cpt1 padt1 vss 200f
Cpc1 padc1 vss 200f
Xrx1 padt1 padc1 rd_en rx1 vdd vss dqs_rx
Xco1 rx1 vss vss vss vss co1 vdd vss dly_coarse
Xfi1 co1 vdd vdd vdd vdd fi1 vdd vss dly_fine
Xbu1 fi1 clke1 clko1 vdd vss dqs_buf
Cwr1 rx1 vss {0.15f*cap_scale*wire_scale}
Cwc1 co1 vss {0.15f*cap_scale*wire_scale}
Cwf1 fi1 vss {0.15f*cap_scale*wire_scale}
Cspine_e1 clke1 vss {24f*cap_scale*wire_scale}
Cspine_o1 clko1 vss {24f*cap_scale*wire_scale}
Xse1_0 samp_in samp_ref clke1 qe1_0 qbe1_0 vdd vss sampler
Xse1_1 samp_in samp_ref clke1 qe1_1 qbe1_1 vdd vss sampler
Xse1_2 samp_in samp_ref clke1 qe1_2 qbe1_2 vdd vss sampler
Xse1_3 samp_in samp_ref clke1 qe1_3 qbe1_3 vdd vss sampler
Xse1_4 samp_in samp_ref clke1 qe1_4 qbe1_4 vdd vss sampler
Xse1_5 samp_in samp_ref clke1 qe1_5 qbe1_5 vdd vss sampler
Xse1_6 samp_in samp_ref clke1 qe1_6 qbe1_6 vdd vss sampler
Xse1_7 samp_in samp_ref clke1 qe1_7 qbe1_7 vdd vss sampler
Xso1_0 samp_in samp_ref clko1 qo1_0 qbo1_0 vdd vss sampler
Xso1_1 samp_in samp_ref clko1 qo1_1 qbo1_1 vdd vss sampler
Xso1_2 samp_in samp_ref clko1 qo1_2 qbo1_2 vdd vss sampler
Xso1_3 samp_in samp_ref clko1 qo1_3 qbo1_3 vdd vss sampler
Xso1_4 samp_in samp_ref clko1 qo1_4 qbo1_4 vdd vss sampler
Xso1_5 samp_in samp_ref clko1 qo1_5 qbo1_5 vdd vss sampler
Xso1_6 samp_in samp_ref clko1 qo1_6 qbo1_6 vdd vss sampler
Xso1_7 samp_in samp_ref clko1 qo1_7 qbo1_7 vdd vss sampler
* code 16
Vt2 srct2 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc2 srcc2 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt2 srct2 padt2 40
Rc2 srcc2 padc2 40
Cpt2 padt2 vss 200f
Cpc2 padc2 vss 200f
Xrx2 padt2 padc2 rd_en rx2 vdd vss dqs_rx
Xco2 rx2 vdd vss vss vss co2 vdd vss dly_coarse
Xfi2 co2 vss vss vss vss fi2 vdd vss dly_fine
Xbu2 fi2 clke2 clko2 vdd vss dqs_buf
Cwr2 rx2 vss {0.15f*cap_scale*wire_scale}
Cwc2 co2 vss {0.15f*cap_scale*wire_scale}
Cwf2 fi2 vss {0.15f*cap_scale*wire_scale}
Cspine_e2 clke2 vss {24f*cap_scale*wire_scale}
Cspine_o2 clko2 vss {24f*cap_scale*wire_scale}
Xse2_0 samp_in samp_ref clke2 qe2_0 qbe2_0 vdd vss sampler
Xse2_1 samp_in samp_ref clke2 qe2_1 qbe2_1 vdd vss sampler
Xse2_2 samp_in samp_ref clke2 qe2_2 qbe2_2 vdd vss sampler
Xse2_3 samp_in samp_ref clke2 qe2_3 qbe2_3 vdd vss sampler
Xse2_4 samp_in samp_ref clke2 qe2_4 qbe2_4 vdd vss sampler
Xse2_5 samp_in samp_ref clke2 qe2_5 qbe2_5 vdd vss sampler
Xse2_6 samp_in samp_ref clke2 qe2_6 qbe2_6 vdd vss sampler
Xse2_7 samp_in samp_ref clke2 qe2_7 qbe2_7 vdd vss sampler
Xso2_0 samp_in samp_ref clko2 qo2_0 qbo2_0 vdd vss sampler
Xso2_1 samp_in samp_ref clko2 qo2_1 qbo2_1 vdd vss sampler
Xso2_2 samp_in samp_ref clko2 qo2_2 qbo2_2 vdd vss sampler
Xso2_3 samp_in samp_ref clko2 qo2_3 qbo2_3 vdd vss sampler
Xso2_4 samp_in samp_ref clko2 qo2_4 qbo2_4 vdd vss sampler
Xso2_5 samp_in samp_ref clko2 qo2_5 qbo2_5 vdd vss sampler
Xso2_6 samp_in samp_ref clko2 qo2_6 qbo2_6 vdd vss sampler
Xso2_7 samp_in samp_ref clko2 qo2_7 qbo2_7 vdd vss sampler
* code 127
Vt3 srct3 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc3 srcc3 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt3 srct3 padt3 40
Rc3 srcc3 padc3 40
Cpt3 padt3 vss 200f
Cpc3 padc3 vss 200f
Xrx3 padt3 padc3 rd_en rx3 vdd vss dqs_rx
Xco3 rx3 vdd vdd vdd vss co3 vdd vss dly_coarse
Xfi3 co3 vdd vdd vdd vdd fi3 vdd vss dly_fine
Xbu3 fi3 clke3 clko3 vdd vss dqs_buf
Cwr3 rx3 vss {0.15f*cap_scale*wire_scale}
Cwc3 co3 vss {0.15f*cap_scale*wire_scale}
Cwf3 fi3 vss {0.15f*cap_scale*wire_scale}
Cspine_e3 clke3 vss {24f*cap_scale*wire_scale}
Cspine_o3 clko3 vss {24f*cap_scale*wire_scale}
Xse3_0 samp_in samp_ref clke3 qe3_0 qbe3_0 vdd vss sampler
Xse3_1 samp_in samp_ref clke3 qe3_1 qbe3_1 vdd vss sampler
Xse3_2 samp_in samp_ref clke3 qe3_2 qbe3_2 vdd vss sampler
Xse3_3 samp_in samp_ref clke3 qe3_3 qbe3_3 vdd vss sampler
Xse3_4 samp_in samp_ref clke3 qe3_4 qbe3_4 vdd vss sampler
Xse3_5 samp_in samp_ref clke3 qe3_5 qbe3_5 vdd vss sampler
Xse3_6 samp_in samp_ref clke3 qe3_6 qbe3_6 vdd vss sampler
Xse3_7 samp_in samp_ref clke3 qe3_7 qbe3_7 vdd vss sampler
Xso3_0 samp_in samp_ref clko3 qo3_0 qbo3_0 vdd vss sampler
Xso3_1 samp_in samp_ref clko3 qo3_1 qbo3_1 vdd vss sampler
Xso3_2 samp_in samp_ref clko3 qo3_2 qbo3_2 vdd vss sampler
Xso3_3 samp_in samp_ref clko3 qo3_3 qbo3_3 vdd vss sampler
Xso3_4 samp_in samp_ref clko3 qo3_4 qbo3_4 vdd vss sampler
Xso3_5 samp_in samp_ref clko3 qo3_5 qbo3_5 vdd vss sampler
Xso3_6 samp_in samp_ref clko3 qo3_6 qbo3_6 vdd vss sampler
Xso3_7 samp_in samp_ref clko3 qo3_7 qbo3_7 vdd vss sampler
* code 128
Vt4 srct4 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc4 srcc4 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt4 srct4 padt4 40
Rc4 srcc4 padc4 40
Cpt4 padt4 vss 200f
Cpc4 padc4 vss 200f
Xrx4 padt4 padc4 rd_en rx4 vdd vss dqs_rx
Xco4 rx4 vss vss vss vdd co4 vdd vss dly_coarse
Xfi4 co4 vss vss vss vss fi4 vdd vss dly_fine
Xbu4 fi4 clke4 clko4 vdd vss dqs_buf
Cwr4 rx4 vss {0.15f*cap_scale*wire_scale}
Cwc4 co4 vss {0.15f*cap_scale*wire_scale}
Cwf4 fi4 vss {0.15f*cap_scale*wire_scale}
Cspine_e4 clke4 vss {24f*cap_scale*wire_scale}
Cspine_o4 clko4 vss {24f*cap_scale*wire_scale}
Xse4_0 samp_in samp_ref clke4 qe4_0 qbe4_0 vdd vss sampler
Xse4_1 samp_in samp_ref clke4 qe4_1 qbe4_1 vdd vss sampler
Xse4_2 samp_in samp_ref clke4 qe4_2 qbe4_2 vdd vss sampler
Xse4_3 samp_in samp_ref clke4 qe4_3 qbe4_3 vdd vss sampler
Xse4_4 samp_in samp_ref clke4 qe4_4 qbe4_4 vdd vss sampler
Xse4_5 samp_in samp_ref clke4 qe4_5 qbe4_5 vdd vss sampler
Xse4_6 samp_in samp_ref clke4 qe4_6 qbe4_6 vdd vss sampler
Xse4_7 samp_in samp_ref clke4 qe4_7 qbe4_7 vdd vss sampler
Xso4_0 samp_in samp_ref clko4 qo4_0 qbo4_0 vdd vss sampler
Xso4_1 samp_in samp_ref clko4 qo4_1 qbo4_1 vdd vss sampler
Xso4_2 samp_in samp_ref clko4 qo4_2 qbo4_2 vdd vss sampler
Xso4_3 samp_in samp_ref clko4 qo4_3 qbo4_3 vdd vss sampler
Xso4_4 samp_in samp_ref clko4 qo4_4 qbo4_4 vdd vss sampler
Xso4_5 samp_in samp_ref clko4 qo4_5 qbo4_5 vdd vss sampler
Xso4_6 samp_in samp_ref clko4 qo4_6 qbo4_6 vdd vss sampler
Xso4_7 samp_in samp_ref clko4 qo4_7 qbo4_7 vdd vss sampler
* code 255
Vt5 srct5 vss pulse(0.045 0.195 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Vc5 srcc5 vss pulse(0.195 0.045 8e-10 4.17e-11 4.17e-11 8.330000000000001e-11 2.5e-10)
Rt5 srct5 padt5 40
Rc5 srcc5 padc5 40
Cpt5 padt5 vss 200f
Cpc5 padc5 vss 200f
Xrx5 padt5 padc5 rd_en rx5 vdd vss dqs_rx
Xco5 rx5 vdd vdd vdd vdd co5 vdd vss dly_coarse
Xfi5 co5 vdd vdd vdd vdd fi5 vdd vss dly_fine
Xbu5 fi5 clke5 clko5 vdd vss dqs_buf
Cwr5 rx5 vss {0.15f*cap_scale*wire_scale}
Cwc5 co5 vss {0.15f*cap_scale*wire_scale}
Cwf5 fi5 vss {0.15f*cap_scale*wire_scale}
Cspine_e5 clke5 vss {24f*cap_scale*wire_scale}
Cspine_o5 clko5 vss {24f*cap_scale*wire_scale}
Xse5_0 samp_in samp_ref clke5 qe5_0 qbe5_0 vdd vss sampler
Xse5_1 samp_in samp_ref clke5 qe5_1 qbe5_1 vdd vss sampler
Xse5_2 samp_in samp_ref clke5 qe5_2 qbe5_2 vdd vss sampler
Xse5_3 samp_in samp_ref clke5 qe5_3 qbe5_3 vdd vss sampler
Xse5_4 samp_in samp_ref clke5 qe5_4 qbe5_4 vdd vss sampler
Xse5_5 samp_in samp_ref clke5 qe5_5 qbe5_5 vdd vss sampler
Xse5_6 samp_in samp_ref clke5 qe5_6 qbe5_6 vdd vss sampler
Xse5_7 samp_in samp_ref clke5 qe5_7 qbe5_7 vdd vss sampler
Xso5_0 samp_in samp_ref clko5 qo5_0 qbo5_0 vdd vss sampler
Xso5_1 samp_in samp_ref clko5 qo5_1 qbo5_1 vdd vss sampler
Xso5_2 samp_in samp_ref clko5 qo5_2 qbo5_2 vdd vss sampler
Xso5_3 samp_in samp_ref clko5 qo5_3 qbo5_3 vdd vss sampler
Xso5_4 samp_in samp_ref clko5 qo5_4 qbo5_4 vdd vss sampler
Xso5_5 samp_in samp_ref clko5 qo5_5 qbo5_5 vdd vss sampler
Xso5_6 samp_in samp_ref clko5 qo5_6 qbo5_6 vdd vss sampler
Xso5_7 samp_in samp_ref clko5 qo5_7 qbo5_7 vdd vss sampler
.tran 1p 2.4e-09 0 1p uic
.control
run
let half = v(vdd)[length(v(vdd)) - 1]/2
let dpad0 = v(padt0) - v(padc0)
meas tran pad0 when dpad0=0 rise=3 td=7.5e-10
meas tran pad0n when dpad0=0 rise=4 td=7.5e-10
meas tran er0 when v(clke0)=$&half rise=3 td=7.5e-10
meas tran er0n when v(clke0)=$&half rise=4 td=7.5e-10
meas tran ef0 when v(clke0)=$&half fall=3 td=7.5e-10
meas tran or0 when v(clko0)=$&half rise=3 td=7.5e-10
let delay0 = (er0 - pad0)*1e12
let high0 = (ef0 - er0)*1e12
let period0 = (er0n - er0)*1e12
let odd0 = (or0 - er0)*1e12
echo "strobe_delay_0 = $&delay0"
echo "strobe_high_0 = $&high0"
echo "strobe_period_0 = $&period0"
echo "strobe_odd_0 = $&odd0"
let dpad1 = v(padt1) - v(padc1)
meas tran pad1 when dpad1=0 rise=3 td=7.5e-10
meas tran pad1n when dpad1=0 rise=4 td=7.5e-10
meas tran er1 when v(clke1)=$&half rise=3 td=7.5e-10
meas tran er1n when v(clke1)=$&half rise=4 td=7.5e-10
meas tran ef1 when v(clke1)=$&half fall=3 td=7.5e-10
meas tran or1 when v(clko1)=$&half rise=3 td=7.5e-10
let delay1 = (er1 - pad1)*1e12
let high1 = (ef1 - er1)*1e12
let period1 = (er1n - er1)*1e12
let odd1 = (or1 - er1)*1e12
echo "strobe_delay_15 = $&delay1"
echo "strobe_high_15 = $&high1"
echo "strobe_period_15 = $&period1"
echo "strobe_odd_15 = $&odd1"
let dpad2 = v(padt2) - v(padc2)
meas tran pad2 when dpad2=0 rise=3 td=7.5e-10
meas tran pad2n when dpad2=0 rise=4 td=7.5e-10
meas tran er2 when v(clke2)=$&half rise=3 td=7.5e-10
meas tran er2n when v(clke2)=$&half rise=4 td=7.5e-10
meas tran ef2 when v(clke2)=$&half fall=3 td=7.5e-10
meas tran or2 when v(clko2)=$&half rise=3 td=7.5e-10
let delay2 = (er2 - pad2)*1e12
let high2 = (ef2 - er2)*1e12
let period2 = (er2n - er2)*1e12
let odd2 = (or2 - er2)*1e12
echo "strobe_delay_16 = $&delay2"
echo "strobe_high_16 = $&high2"
echo "strobe_period_16 = $&period2"
echo "strobe_odd_16 = $&odd2"
let dpad3 = v(padt3) - v(padc3)
meas tran pad3 when dpad3=0 rise=3 td=7.5e-10
meas tran pad3n when dpad3=0 rise=4 td=7.5e-10
meas tran er3 when v(clke3)=$&half rise=3 td=7.5e-10
meas tran er3n when v(clke3)=$&half rise=4 td=7.5e-10
meas tran ef3 when v(clke3)=$&half fall=3 td=7.5e-10
meas tran or3 when v(clko3)=$&half rise=3 td=7.5e-10
let delay3 = (er3 - pad3)*1e12
let high3 = (ef3 - er3)*1e12
let period3 = (er3n - er3)*1e12
let odd3 = (or3 - er3)*1e12
echo "strobe_delay_127 = $&delay3"
echo "strobe_high_127 = $&high3"
echo "strobe_period_127 = $&period3"
echo "strobe_odd_127 = $&odd3"
let dpad4 = v(padt4) - v(padc4)
meas tran pad4 when dpad4=0 rise=3 td=7.5e-10
meas tran pad4n when dpad4=0 rise=4 td=7.5e-10
meas tran er4 when v(clke4)=$&half rise=3 td=7.5e-10
meas tran er4n when v(clke4)=$&half rise=4 td=7.5e-10
meas tran ef4 when v(clke4)=$&half fall=3 td=7.5e-10
meas tran or4 when v(clko4)=$&half rise=3 td=7.5e-10
let delay4 = (er4 - pad4)*1e12
let high4 = (ef4 - er4)*1e12
let period4 = (er4n - er4)*1e12
let odd4 = (or4 - er4)*1e12
echo "strobe_delay_128 = $&delay4"
echo "strobe_high_128 = $&high4"
echo "strobe_period_128 = $&period4"
echo "strobe_odd_128 = $&odd4"
let dpad5 = v(padt5) - v(padc5)
meas tran pad5 when dpad5=0 rise=3 td=7.5e-10
meas tran pad5n when dpad5=0 rise=4 td=7.5e-10
meas tran er5 when v(clke5)=$&half rise=3 td=7.5e-10
meas tran er5n when v(clke5)=$&half rise=4 td=7.5e-10
meas tran ef5 when v(clke5)=$&half fall=3 td=7.5e-10
meas tran or5 when v(clko5)=$&half rise=3 td=7.5e-10
let delay5 = (er5 - pad5)*1e12
let high5 = (ef5 - er5)*1e12
let period5 = (er5n - er5)*1e12
let odd5 = (or5 - er5)*1e12
echo "strobe_delay_255 = $&delay5"
echo "strobe_high_255 = $&high5"
echo "strobe_period_255 = $&period5"
echo "strobe_odd_255 = $&odd5"
let step_join1 = abs(delay2 - delay1)
let step_join7 = abs(delay4 - delay3)
let worst_step = step_join1
if step_join7 > worst_step
let worst_step = step_join7
end
let fine_step_mean = (delay1 - delay0)/15
let coarse_step_mean = (delay5 - delay0)/255*16
let range = delay5 - delay0
let range_ui = range/125
let duty_worst = 0
let duty0 = high0 - period0/2
if abs(duty0) > abs(duty_worst)
let duty_worst = duty0
end
let duty1 = high1 - period1/2
if abs(duty1) > abs(duty_worst)
let duty_worst = duty1
end
let duty2 = high2 - period2/2
if abs(duty2) > abs(duty_worst)
let duty_worst = duty2
end
let duty3 = high3 - period3/2
if abs(duty3) > abs(duty_worst)
let duty_worst = duty3
end
let duty4 = high4 - period4/2
if abs(duty4) > abs(duty_worst)
let duty_worst = duty4
end
let duty5 = high5 - period5/2
if abs(duty5) > abs(duty_worst)
let duty_worst = duty5
end
echo "worst_step_ps = $&worst_step"
echo "fine_step_mean_ps = $&fine_step_mean"
echo "coarse_step_mean_ps = $&coarse_step_mean"
echo "range_ps = $&range"
echo "range_ui = $&range_ui"
echo "duty_error_code0_ps = $&duty0"
echo "duty_error_worst_ps = $&duty_worst"
.endc
.end
