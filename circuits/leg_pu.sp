* LVSTL pull-up leg, 240 ohm
.subckt leg_pu g0 g1 g2 g3 g4 g5 g6 pad vddq vss

* fixed part on the vddq side, so the FET sources stay at the pad
R1 vddq mid {160*res_scale}

* binary-weighted segments of 2-fin units
Nseg0 mid g0 pad vss nmos_slvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ binary weight, slvt as segment 6
Nseg1 mid g1 pad vss nmos_slvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ binary weight, slvt as segment 6
Nseg2 mid g2 pad vss nmos_slvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ binary weight, slvt as segment 6
Nseg3 mid g3 pad vss nmos_slvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ binary weight, slvt as segment 6
Nseg4 mid g4 pad vss nmos_slvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 $ binary weight, slvt as segment 6
Nseg5 mid g5 pad vss nmos_slvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 $ binary weight, slvt as segment 6
Nseg6 mid g6 pad vss nmos_slvt nfin=128 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 $ slvt, since the gate sees only vdd - 0.25 V and rvt would need twice the fins

* wire load
Cmid mid vss {0.15f*cap_scale*wire_scale}
.ends leg_pu
