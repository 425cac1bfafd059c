* LVSTL pull-down leg, 240 ohm
.subckt leg_pd g0 g1 g2 g3 g4 g5 g6 pad vss

* fixed part on the pad side, half the leg so that 1-fin units reach the ss corner near code 99
R1 pad mid {120*res_scale}

* binary-weighted segments of 1-fin units
Nseg0 mid g0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ binary weight
Nseg1 mid g1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ binary weight
Nseg2 mid g2 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ binary weight
Nseg3 mid g3 vss vss nmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ binary weight
Nseg4 mid g4 vss vss nmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ binary weight
Nseg5 mid g5 vss vss nmos_rvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 $ binary weight
Nseg6 mid g6 vss vss nmos_rvt nfin=64 adej=64e-15 asej=64e-15 pdej=83.2e-7 psej=83.2e-7 $ 1-fin unit keeps 127 fins at the pad, the fewest for 7 bits

* wire load
Cmid mid vss {0.15f*cap_scale*wire_scale}
.ends leg_pd
