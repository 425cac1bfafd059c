* Shared segment gates of six LVSTL legs
.subckt leg_gate din code0 code1 code2 code3 code4 code5 code6 g0 g1 g2 g3 g4 g5 g6 vdd vss

* segment 0, 12 gate fins in six pull-up legs
Nna0p nb0 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out about 4 into the inverter
Nnb0p nb0 code0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ as the din pmos
Nna0n nb0 din x0 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb0n x0 code0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv0p g0 nb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ fan-out 3 into the segment gates
Ninv0n g0 nb0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matched to the pmos

* segment 1, 24 gate fins in six pull-up legs
Nna1p nb1 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out about 4 into the inverter
Nnb1p nb1 code1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ as the din pmos
Nna1n nb1 din x1 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb1n x1 code1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv1p g1 nb1 vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ fan-out 4 into the segment gates
Ninv1n g1 nb1 vss vss nmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ matched to the pmos

* segment 2, 48 gate fins in six pull-up legs
Nna2p nb2 din vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ fan-out about 4 into the inverter
Nnb2p nb2 code2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ as the din pmos
Nna2n nb2 din x2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ din next to the output for speed
Nnb2n x2 code2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static code next to vss
Ninv2p g2 nb2 vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ fan-out 4 into the segment gates
Ninv2n g2 nb2 vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ matched to the pmos

* segment 3, 96 gate fins in six pull-up legs
Nna3p nb3 din vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ fan-out about 4 into the inverter
Nnb3p nb3 code3 vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ as the din pmos
Nna3n nb3 din x3 vss nmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ din next to the output for speed
Nnb3n x3 code3 vss vss nmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ static code next to vss
Ninv3p g3 nb3 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ fan-out 4 into the segment gates
Ninv3n g3 nb3 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pmos

* segment 4, 192 gate fins in six pull-up legs
Nna4p nb4 din vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ fan-out about 4 into the inverter
Nnb4p nb4 code4 vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ as the din pmos
Nna4n nb4 din x4 vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ din next to the output for speed
Nnb4n x4 code4 vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ static code next to vss
Ninv4p g4 nb4 vdd vdd pmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ fan-out 4 into the segment gates
Ninv4n g4 nb4 vss vss nmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ matched to the pmos

* segment 5, 384 gate fins in six pull-up legs
Nna5p nb5 din vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ fan-out about 4 into the inverter
Nnb5p nb5 code5 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ as the din pmos
Nna5n nb5 din x5 vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ din next to the output for speed
Nnb5n x5 code5 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ static code next to vss
Ninv5p g5 nb5 vdd vdd pmos_rvt nfin=48 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 $ fan-out 4 into the segment gates
Ninv5n g5 nb5 vss vss nmos_rvt nfin=48 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 $ matched to the pmos

* segment 6, 768 gate fins in six pull-up legs
Nna6p nb6 din vdd vdd pmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ fan-out about 4 into the inverter
Nnb6p nb6 code6 vdd vdd pmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ as the din pmos
Nna6n nb6 din x6 vss nmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ din next to the output for speed
Nnb6n x6 code6 vss vss nmos_rvt nfin=24 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 $ static code next to vss
Ninv6p g6 nb6 vdd vdd pmos_rvt nfin=96 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 $ fan-out 4 into the segment gates
Ninv6n g6 nb6 vss vss nmos_rvt nfin=96 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 $ matched to the pmos

* wire load
Cnb0 nb0 vss {0.15f*cap_scale*wire_scale}
Cx0 x0 vss {0.15f*cap_scale*wire_scale}
Cnb1 nb1 vss {0.15f*cap_scale*wire_scale}
Cx1 x1 vss {0.15f*cap_scale*wire_scale}
Cnb2 nb2 vss {0.15f*cap_scale*wire_scale}
Cx2 x2 vss {0.15f*cap_scale*wire_scale}
Cnb3 nb3 vss {0.15f*cap_scale*wire_scale}
Cx3 x3 vss {0.15f*cap_scale*wire_scale}
Cnb4 nb4 vss {0.15f*cap_scale*wire_scale}
Cx4 x4 vss {0.15f*cap_scale*wire_scale}
Cnb5 nb5 vss {0.15f*cap_scale*wire_scale}
Cx5 x5 vss {0.15f*cap_scale*wire_scale}
Cnb6 nb6 vss {0.15f*cap_scale*wire_scale}
Cx6 x6 vss {0.15f*cap_scale*wire_scale}
.ends leg_gate
