* Read equaliser, two degenerated PMOS stages
.subckt rx_ctle pad vref boost0 boost1 en outp outn vdd vss mismatch=0

* The loads hold about 0.12 V in stage 1 and 0.14 V in stage 2, so that the pad device stays
* saturated with its gate at 0 V. Each tail mirrors a current set by a resistor of the same kind as
* the loads, which holds the common modes over the resistor spread.

* bias reference, parked at vdd while en is low
Nbias bias bias vdd vdd pmos_rvt nfin=4 nf=12 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(48)} $ 1/8 of a stage 1 tail, rvt like the tails
Rbias bias bias_low {6.6k*res_scale} $ about 52 uA at ss; a larger reference settles the tail gates faster after en rises
Nbias_en bias_low en vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ a few mV against the 0.35 V across Rbias
Npark bias en vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ turns every tail off

* boost code, inverted for the PMOS switches
Nboost0_p boost0_b boost0 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost0_n boost0_b boost0 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost1_p boost1_b boost1 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nboost1_n boost1_b boost1 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static

* Each switched capacitor is split into a crossed pair, a switch at each source, so that both
* sources carry the same switch parasitics. The sources sit near 0.45 V, where a PMOS switch with
* its gate at 0 V conducts and an NMOS one from vdd does not. The capacitors float between the
* sources rather than going to ground, so they take no charge when en rises.

* stage 1, split tails
Ntail1_pad src1_pad bias vdd vdd pmos_rvt nfin=4 nf=96 adej=384e-15 asej=384e-15 pdej=499.2e-7 psej=499.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(384)} $ rvt, because lvt tails leak about 2.5 uA at ss with en low, and wide for matching
Ntail1_ref src1_ref bias vdd vdd pmos_rvt nfin=4 nf=96 adej=384e-15 asej=384e-15 pdej=499.2e-7 psej=499.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(384)} $ matches Ntail1_pad

* stage 1, input pair and loads
Nin1_pad mid_n pad src1_pad vdd pmos_lvt nfin=4 nf=40 adej=160e-15 asej=160e-15 pdej=208e-7 psej=208e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(160)} $ about 2 uA a fin at ss, dense enough for a 225 mV swing at 4 GHz
Nin1_ref mid_p vref src1_ref vdd pmos_lvt nfin=4 nf=40 adej=160e-15 asej=160e-15 pdej=208e-7 psej=208e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(160)} $ matches Nin1_pad
Rload1_pad mid_n vss {290*res_scale} $ near 0.12 V at the tail current
Rload1_ref mid_p vss {290*res_scale}

* stage 1, degeneration and the switched zero
Rdegen1 src1_pad src1_ref {341*res_scale} $ gm*Rs/2 about 0.65 at ss
Cdegen1 src1_pad src1_ref {103f*cap_scale} $ always in, the zero of code 0
Nsw1_0a sw1_0a boost0_b src1_pad vdd pmos_lvt nfin=4 nf=25 adej=100e-15 asej=100e-15 pdej=130e-7 psej=130e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(100)} $ about 180 ohm at ss, a pole near 35 GHz with its capacitor
Csw1_0a sw1_0a src1_ref {25.5f*cap_scale}
Nsw1_0b sw1_0b boost0_b src1_ref vdd pmos_lvt nfin=4 nf=25 adej=100e-15 asej=100e-15 pdej=130e-7 psej=130e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(100)} $ matches Nsw1_0a
Csw1_0b sw1_0b src1_pad {25.5f*cap_scale}
Nsw1_1a sw1_1a boost1_b src1_pad vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ about 90 ohm at ss, a pole near 35 GHz with its capacitor
Csw1_1a sw1_1a src1_ref {51.5f*cap_scale}
Nsw1_1b sw1_1b boost1_b src1_ref vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ matches Nsw1_1a
Csw1_1b sw1_1b src1_pad {51.5f*cap_scale}

* stage 2, split tails
Ntail2_p src2_p bias vdd vdd pmos_rvt nfin=4 nf=117 adej=468e-15 asej=468e-15 pdej=608.4e-7 psej=608.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(468)} $ rvt and wide as stage 1
Ntail2_n src2_n bias vdd vdd pmos_rvt nfin=4 nf=117 adej=468e-15 asej=468e-15 pdej=608.4e-7 psej=608.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(468)} $ matches Ntail2_p

* stage 2, input pair and loads
Nin2_p outn mid_p src2_p vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ rvt, whose higher VSG keeps it saturated with its gate low and its drain high
Nin2_n outp mid_n src2_n vdd pmos_rvt nfin=4 nf=64 adej=256e-15 asej=256e-15 pdej=332.8e-7 psej=332.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(256)} $ matches Nin2_p
Rload2_p outn vss {290*res_scale} $ near 0.14 V at the tail current
Rload2_n outp vss {290*res_scale}

* stage 2, degeneration and the switched zero
Rdegen2 src2_p src2_n {171*res_scale} $ gm*Rs/2 about 0.45 at ss
Cdegen2 src2_p src2_n {205f*cap_scale} $ always in, the zero of code 0
Nsw2_0a sw2_0a boost0_b src2_p vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ about 90 ohm at ss, a pole near 35 GHz with its capacitor
Csw2_0a sw2_0a src2_n {51f*cap_scale}
Nsw2_0b sw2_0b boost0_b src2_n vdd pmos_lvt nfin=4 nf=50 adej=200e-15 asej=200e-15 pdej=260e-7 psej=260e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(200)} $ matches Nsw2_0a
Csw2_0b sw2_0b src2_p {51f*cap_scale}
Nsw2_1a sw2_1a boost1_b src2_p vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ about 45 ohm at ss, a pole near 35 GHz with its capacitor
Csw2_1a sw2_1a src2_n {103f*cap_scale}
Nsw2_1b sw2_1b boost1_b src2_n vdd pmos_lvt nfin=4 nf=100 adej=400e-15 asej=400e-15 pdej=520e-7 psej=520e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(400)} $ matches Nsw2_1a
Csw2_1b sw2_1b src2_p {103f*cap_scale}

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
