* Strobe fine delay, 16 switched loads

.subckt dly_fine clk_in fsel0 fsel1 fsel2 fsel3 clk_out vdd vss mismatch=0

* Half-cells, each a transmission gate onto one inverter gate unit
.subckt dly_fine_load node en enb vdd vss cells=1 mismatch=0
Ntn node en cap vss nmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ passes both edges alike with Ntp
Ntp node enb cap vdd pmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ passes both edges alike with Ntn
Ncn dummy cap vss vss nmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ gate unit as in the coarse stage
Ncp dummy cap vdd vdd pmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ gate unit as in the coarse stage
Cw1 cap vss {cells*0.15f*cap_scale*wire_scale} $ wire of each half-cell
Cw2 dummy vss {cells*0.15f*cap_scale*wire_scale} $ wire of each half-cell
.ends dly_fine_load

* Buffer the selects, both polarities from equal inverters
Nin0 fselb0 fsel0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip0 fselb0 fsel0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn0 s0 fselb0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nsp0 s0 fselb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nin1 fselb1 fsel1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip1 fselb1 fsel1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn1 s1 fselb1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nsp1 s1 fselb1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nin2 fselb2 fsel2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip2 fselb2 fsel2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn2 s2 fselb2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nsp2 s2 fselb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nin3 fselb3 fsel3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip3 fselb3 fsel3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn3 s3 fselb3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nsp3 s3 fselb3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

* Two loaded inverters like a coarse stage, so rising and falling edges see the same loads
N1n node1 clk_in vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same as a coarse stage inverter
N1p node1 clk_in vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same as a coarse stage inverter
Xl10 node1 vdd vss vdd vss dly_fine_load cells=1 mismatch={mismatch} $ always on, like a coarse stage
Xl11 node1 s0 fselb0 vdd vss dly_fine_load cells=1 mismatch={mismatch}
Xl12 node1 s1 fselb1 vdd vss dly_fine_load cells=2 mismatch={mismatch}
Xl13 node1 s2 fselb2 vdd vss dly_fine_load cells=4 mismatch={mismatch}
Xl14 node1 s3 fselb3 vdd vss dly_fine_load cells=8 mismatch={mismatch}
N2n node2 node1 vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same as a coarse stage inverter
N2p node2 node1 vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same as a coarse stage inverter
Xl20 node2 vdd vss vdd vss dly_fine_load cells=1 mismatch={mismatch} $ always on, like a coarse stage
Xl21 node2 s0 fselb0 vdd vss dly_fine_load cells=1 mismatch={mismatch}
Xl22 node2 s1 fselb1 vdd vss dly_fine_load cells=2 mismatch={mismatch}
Xl23 node2 s2 fselb2 vdd vss dly_fine_load cells=4 mismatch={mismatch}
Xl24 node2 s3 fselb3 vdd vss dly_fine_load cells=8 mismatch={mismatch}

* Output buffer
N3n out node2 vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same gate load on node2 as a coarse stage
N3p out node2 vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ same gate load on node2 as a coarse stage
N4n clk_out out vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ drives the strobe buffer input
N4p clk_out out vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ drives the strobe buffer input

* Local wire load
Cw1 fselb0 vss {0.15f*cap_scale*wire_scale}
Cw2 fselb1 vss {0.15f*cap_scale*wire_scale}
Cw3 fselb2 vss {0.15f*cap_scale*wire_scale}
Cw4 fselb3 vss {0.15f*cap_scale*wire_scale}
Cw5 s0 vss {0.15f*cap_scale*wire_scale}
Cw6 s1 vss {0.15f*cap_scale*wire_scale}
Cw7 s2 vss {0.15f*cap_scale*wire_scale}
Cw8 s3 vss {0.15f*cap_scale*wire_scale}
Cw9 node1 vss {0.15f*cap_scale*wire_scale}
Cw10 node2 vss {0.15f*cap_scale*wire_scale}
Cw11 out vss {0.15f*cap_scale*wire_scale}
.ends dly_fine
