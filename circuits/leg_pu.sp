* LVSTL pull-up leg, 240 ohm
.subckt leg_pu din code0 code1 code2 code3 code4 code5 code6 pad vdd vddq vss

* fixed part on the vddq side, so the FET sources stay at the pad
R1 vddq mid {160*res_scale}

* segment 0, 1 unit of 2 fins
Nna0p nb0 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into the segment inverter
Nnb0p nb0 code0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the din pmos
Nna0n nb0 din x0 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb0n x0 code0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv0p g0 nb0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into 2 gate fins
Ninv0n g0 nb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the pmos
Nseg0 mid g0 pad vss nmos_slvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ binary weight, slvt as segment 6

* segment 1, 2 units of 2 fins
Nna1p nb1 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into the segment inverter
Nnb1p nb1 code1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the din pmos
Nna1n nb1 din x1 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb1n x1 code1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv1p g1 nb1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into 4 gate fins
Ninv1n g1 nb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the pmos
Nseg1 mid g1 pad vss nmos_slvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ binary weight, slvt as segment 6

* segment 2, 4 units of 2 fins
Nna2p nb2 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into the segment inverter
Nnb2p nb2 code2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the din pmos
Nna2n nb2 din x2 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb2n x2 code2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv2p g2 nb2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into 8 gate fins
Ninv2n g2 nb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the pmos
Nseg2 mid g2 pad vss nmos_slvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ binary weight, slvt as segment 6

* segment 3, 8 units of 2 fins
Nna3p nb3 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into the segment inverter
Nnb3p nb3 code3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the din pmos
Nna3n nb3 din x3 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb3n x3 code3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv3p g3 nb3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ fan-out 4 into 16 gate fins
Ninv3n g3 nb3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matched to the pmos
Nseg3 mid g3 pad vss nmos_slvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ binary weight, slvt as segment 6

* segment 4, 16 units of 2 fins
Nna4p nb4 din vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ fan-out 4 into the segment inverter
Nnb4p nb4 code4 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ matched to the din pmos
Nna4n nb4 din x4 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ din next to the output for speed
Nnb4n x4 code4 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static code next to vss
Ninv4p g4 nb4 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fan-out 4 into 32 gate fins
Ninv4n g4 nb4 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ matched to the pmos
Nseg4 mid g4 pad vss nmos_slvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 $ binary weight, slvt as segment 6

* segment 5, 32 units of 2 fins
Nna5p nb5 din vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ fan-out 4 into the segment inverter
Nnb5p nb5 code5 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matched to the din pmos
Nna5n nb5 din x5 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ din next to the output for speed
Nnb5n x5 code5 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static code next to vss
Ninv5p g5 nb5 vdd vdd pmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ fan-out 4 into 64 gate fins
Ninv5n g5 nb5 vss vss nmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ matched to the pmos
Nseg5 mid g5 pad vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 $ binary weight, slvt as segment 6

* segment 6, 64 units of 2 fins
Nna6p nb6 din vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fan-out 4 into the segment inverter
Nnb6p nb6 code6 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ matched to the din pmos
Nna6n nb6 din x6 vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ din next to the output for speed
Nnb6n x6 code6 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ static code next to vss
Ninv6p g6 nb6 vdd vdd pmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ fan-out 4 into 128 gate fins
Ninv6n g6 nb6 vss vss nmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ matched to the pmos
Nseg6 mid g6 pad vss nmos_slvt nfin=128 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 $ slvt, since the gate sees only vdd - 0.25 V and rvt would need twice the fins

* wire load
Cmid mid vss {0.15f*cap_scale*wire_scale}
Cnb0 nb0 vss {0.15f*cap_scale*wire_scale}
Cx0 x0 vss {0.15f*cap_scale*wire_scale}
Cg0 g0 vss {0.15f*cap_scale*wire_scale}
Cnb1 nb1 vss {0.15f*cap_scale*wire_scale}
Cx1 x1 vss {0.15f*cap_scale*wire_scale}
Cg1 g1 vss {0.15f*cap_scale*wire_scale}
Cnb2 nb2 vss {0.15f*cap_scale*wire_scale}
Cx2 x2 vss {0.15f*cap_scale*wire_scale}
Cg2 g2 vss {0.15f*cap_scale*wire_scale}
Cnb3 nb3 vss {0.15f*cap_scale*wire_scale}
Cx3 x3 vss {0.15f*cap_scale*wire_scale}
Cg3 g3 vss {0.15f*cap_scale*wire_scale}
Cnb4 nb4 vss {0.15f*cap_scale*wire_scale}
Cx4 x4 vss {0.15f*cap_scale*wire_scale}
Cg4 g4 vss {0.15f*cap_scale*wire_scale}
Cnb5 nb5 vss {0.15f*cap_scale*wire_scale}
Cx5 x5 vss {0.15f*cap_scale*wire_scale}
Cg5 g5 vss {0.15f*cap_scale*wire_scale}
Cnb6 nb6 vss {0.15f*cap_scale*wire_scale}
Cx6 x6 vss {0.15f*cap_scale*wire_scale}
Cg6 g6 vss {0.15f*cap_scale*wire_scale}
.ends leg_pu
