* Read strobe receiver
.subckt dqs_rx rdqs_t rdqs_c rd_en clk vdd vss mismatch=0

* Enable
Nenn enb rd_en vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ drives two 32-fin tail gates
Nenp enb rd_en vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ drives two 32-fin tail gates

* Amplifier a, output high while rdqs_t is above rdqs_c
Ntla taila enb vdd vdd pmos_lvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ twice the first sizing with the amplifier, wide so it drops little and the pair stays saturated, off while rd_en is low
Nita xa rdqs_t taila vdd pmos_rvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ 128 fins, half the offset variance of 64 at twice the current
Nica oa rdqs_c taila vdd pmos_rvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ matches Nita
Nmda xa xa vss vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(64)} $ slvt and wide for a low diode voltage, which keeps the pair saturated. 64 fins with the doubled pair, because the mirror carried most of the receiver's duty spread
Nmoa oa xa vss vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(64)} $ matches Nmda
Nrsa oa enb vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ parks oa low while idle

* Amplifier b, the mirror image, output high while rdqs_c is above rdqs_t
Ntlb tailb enb vdd vdd pmos_lvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ matches Ntla
Nicb xb rdqs_c tailb vdd pmos_rvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ matches Nita
Nitb ob rdqs_t tailb vdd pmos_rvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ matches Nita
Nmdb xb xb vss vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(64)} $ matches Nmda
Nmob ob xb vss vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(64)} $ matches Nmda
Nrsb ob rd_en vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ parks ob high while idle

* Square up each output, trip point low in the amplifier swing
Nsan pa oa vss vss nmos_lvt nfin=40 adej=40e-15 asej=40e-15 pdej=52e-7 psej=52e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(40)} $ trip point low in the swing with Nsap, doubled with the amplifier so the ratio and the duty cycle stay
Nsap pa oa vdd vdd pmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ trip point low in the swing with Nsan, doubled with the amplifier so the ratio and the duty cycle stay
Nsbn pb ob vss vss nmos_lvt nfin=40 adej=40e-15 asej=40e-15 pdej=52e-7 psej=52e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(40)} $ matches Nsan
Nsbp pb ob vdd vdd pmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ matches Nsap

* Cross-couple pa and pb so that they cross together
Nxan pb pa vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ a fifth of the squaring inverter, aligns without latching
Nxap pb pa vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ a fifth of the squaring inverter, aligns without latching
Nxbn pa pb vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nxan
Nxbp pa pb vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nxap

* Gate with rd_en, pb is high while rdqs_t is above rdqs_c
Ngbp1 gb pb vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ clock input of the gate, doubled with the squaring inverters
Ngbp2 gb rd_en vdd vdd pmos_lvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static enable
Ngbn1 gb pb gbx vss nmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ doubled against the stack and again with the squaring inverters
Ngbn2 gbx rd_en vss vss nmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ doubled against the stack and again with the squaring inverters
Ngap1 ga pa vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ dummy gate, equal load on pa
Ngap2 ga rd_en vdd vdd pmos_lvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ dummy gate, equal load on pa
Ngan1 ga pa gax vss nmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ dummy gate, equal load on pa
Ngan2 gax rd_en vss vss nmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ dummy gate, equal load on pa

* Output inverter
Non clk gb vss vss nmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ doubled with the front end, so its own offset moves the edges half as far
Nop clk gb vdd vdd pmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ doubled with the front end, so its own offset moves the edges half as far

* Local wire load
Cw1 enb vss {0.15f*cap_scale*wire_scale}
Cw2 taila vss {0.15f*cap_scale*wire_scale}
Cw3 tailb vss {0.15f*cap_scale*wire_scale}
Cw4 xa vss {0.15f*cap_scale*wire_scale}
Cw5 xb vss {0.15f*cap_scale*wire_scale}
Cw6 oa vss {0.15f*cap_scale*wire_scale}
Cw7 ob vss {0.15f*cap_scale*wire_scale}
Cw8 pa vss {0.15f*cap_scale*wire_scale}
Cw9 pb vss {0.15f*cap_scale*wire_scale}
Cw10 gb vss {0.15f*cap_scale*wire_scale}
Cw11 gbx vss {0.15f*cap_scale*wire_scale}
Cw12 ga vss {0.15f*cap_scale*wire_scale}
Cw13 gax vss {0.15f*cap_scale*wire_scale}
.ends dqs_rx
