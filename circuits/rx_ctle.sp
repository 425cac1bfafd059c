* Read equaliser, two degenerated PMOS stages
.subckt rx_ctle pad vref boost0 boost1 en outp outn vdd vss mismatch=0

* Each stage's loads sit near 0.12 V, so the pad device stays saturated with its gate at 0 V.
* The tails mirror a current set by a resistor of the same kind as the loads, so the output
* common mode holds near 0.12 V over the resistor spread.

* bias reference, parked at vdd while en is low
Nbias bias bias vdd vdd pmos_rvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ one sixteenth of a tail, rvt like the tails
Rbias bias bias_low {11.3k*res_scale} $ about 30 uA, sets each tail near 0.45 mA at ss
Nbias_en bias_low en vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ drops a few mV
Npark bias en vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ turns the tails off

* boost code, inverted for the PMOS switches
Nboost0_p boost0_b boost0 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost0_n boost0_b boost0 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost1_p boost1_b boost1 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost1_n boost1_b boost1 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static

* stage 1, split tails
Ntail1_pad src1_pad bias vdd vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ rvt, because 1024 lvt tail fins leak about 2.5 uA at ss with en low
Ntail1_ref src1_ref bias vdd vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ matches Ntail1_pad

* stage 1, input pair and loads
Nin1_pad mid_n pad src1_pad vdd pmos_lvt nfin=4 nf=52 adej=208e-15 asej=208e-15 pdej=270.4e-7 psej=270.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(208)} $ about 2 uA a fin at ss, gm/Id near 13
Nin1_ref mid_p vref src1_ref vdd pmos_lvt nfin=4 nf=52 adej=208e-15 asej=208e-15 pdej=270.4e-7 psej=270.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(208)} $ matches Nin1_pad
Rload1_pad mid_n vss {275*res_scale} $ 0.12 V at the tail current
Rload1_ref mid_p vss {275*res_scale}

* stage 1, degeneration
Rdegen1 src1_pad src1_ref {172*res_scale} $ gm*Rs/2 near 0.45
Cdegen1 src1_pad src1_ref {260f*cap_scale} $ always in, the boost of code 0
Nsw1_0a sw1_0a boost0_b src1_pad vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ series switch, one of a crossed pair so both sources see the same load
Csw1_0a sw1_0a src1_ref {65f*cap_scale}
Nsw1_0b sw1_0b boost0_b src1_ref vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ series switch, one of a crossed pair so both sources see the same load
Csw1_0b sw1_0b src1_pad {65f*cap_scale}
Nsw1_1a sw1_1a boost1_b src1_pad vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ series switch, one of a crossed pair so both sources see the same load
Csw1_1a sw1_1a src1_ref {130f*cap_scale}
Nsw1_1b sw1_1b boost1_b src1_ref vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ series switch, one of a crossed pair so both sources see the same load
Csw1_1b sw1_1b src1_pad {130f*cap_scale}

* stage 2, split tails
Ntail2_p src2_p bias vdd vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ rvt, because 1024 lvt tail fins leak about 2.5 uA at ss with en low
Ntail2_n src2_n bias vdd vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ matches Ntail2_p

* stage 2, input pair and loads
Nin2_p outn mid_p src2_p vdd pmos_lvt nfin=4 nf=52 adej=208e-15 asej=208e-15 pdej=270.4e-7 psej=270.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(208)} $ about 2 uA a fin at ss, gm/Id near 13
Nin2_n outp mid_n src2_n vdd pmos_lvt nfin=4 nf=52 adej=208e-15 asej=208e-15 pdej=270.4e-7 psej=270.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(208)} $ matches Nin2_p
Rload2_p outn vss {275*res_scale} $ 0.12 V at the tail current
Rload2_n outp vss {275*res_scale}

* stage 2, degeneration
Rdegen2 src2_p src2_n {172*res_scale} $ gm*Rs/2 near 0.45
Cdegen2 src2_p src2_n {260f*cap_scale} $ always in, the boost of code 0
Nsw2_0a sw2_0a boost0_b src2_p vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ series switch, one of a crossed pair so both sources see the same load
Csw2_0a sw2_0a src2_n {65f*cap_scale}
Nsw2_0b sw2_0b boost0_b src2_n vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ series switch, one of a crossed pair so both sources see the same load
Csw2_0b sw2_0b src2_p {65f*cap_scale}
Nsw2_1a sw2_1a boost1_b src2_p vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ series switch, one of a crossed pair so both sources see the same load
Csw2_1a sw2_1a src2_n {130f*cap_scale}
Nsw2_1b sw2_1b boost1_b src2_n vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ series switch, one of a crossed pair so both sources see the same load
Csw2_1b sw2_1b src2_p {130f*cap_scale}

* local wire load
Cw1 bias vss {0.15f*cap_scale*wire_scale}
Cw2 bias_low vss {0.15f*cap_scale*wire_scale}
Cw3 boost0_b vss {0.15f*cap_scale*wire_scale}
Cw4 boost1_b vss {0.15f*cap_scale*wire_scale}
Cw5 src1_pad vss {0.15f*cap_scale*wire_scale}
Cw6 src1_ref vss {0.15f*cap_scale*wire_scale}
Cw7 mid_p vss {0.15f*cap_scale*wire_scale}
Cw8 mid_n vss {0.15f*cap_scale*wire_scale}
Cw9 src2_p vss {0.15f*cap_scale*wire_scale}
Cw10 src2_n vss {0.15f*cap_scale*wire_scale}
Cw11 sw1_0a vss {0.15f*cap_scale*wire_scale}
Cw12 sw1_0b vss {0.15f*cap_scale*wire_scale}
Cw13 sw1_1a vss {0.15f*cap_scale*wire_scale}
Cw14 sw1_1b vss {0.15f*cap_scale*wire_scale}
Cw15 sw2_0a vss {0.15f*cap_scale*wire_scale}
Cw16 sw2_0b vss {0.15f*cap_scale*wire_scale}
Cw17 sw2_1a vss {0.15f*cap_scale*wire_scale}
Cw18 sw2_1b vss {0.15f*cap_scale*wire_scale}
.ends rx_ctle
