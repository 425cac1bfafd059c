* quarter-rate clock buffer
.subckt qclk_buf ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss

* Take ckbK from ck_in(K+2), the bench's own complement of phase K, through a chain
* identical to the one for ckK, so that every true and complement edge sees the same
* two inverters and the same load.

* buffer ck0 from ck_in0
Nin_n0 mid0 ck_in0 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_p0 mid0 ck_in0 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_n0 ck0 mid0 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_p0 ck0 mid0 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid0 mid0 vss {0.15f*cap_scale*wire_scale}

* buffer ckb0 from ck_in2
Nin_nb0 mid_b0 ck_in2 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_pb0 mid_b0 ck_in2 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_nb0 ckb0 mid_b0 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_pb0 ckb0 mid_b0 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid_b0 mid_b0 vss {0.15f*cap_scale*wire_scale}

* buffer ck1 from ck_in1
Nin_n1 mid1 ck_in1 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_p1 mid1 ck_in1 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_n1 ck1 mid1 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_p1 ck1 mid1 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid1 mid1 vss {0.15f*cap_scale*wire_scale}

* buffer ckb1 from ck_in3
Nin_nb1 mid_b1 ck_in3 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_pb1 mid_b1 ck_in3 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_nb1 ckb1 mid_b1 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_pb1 ckb1 mid_b1 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid_b1 mid_b1 vss {0.15f*cap_scale*wire_scale}

* buffer ck2 from ck_in2
Nin_n2 mid2 ck_in2 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_p2 mid2 ck_in2 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_n2 ck2 mid2 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_p2 ck2 mid2 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid2 mid2 vss {0.15f*cap_scale*wire_scale}

* buffer ckb2 from ck_in0
Nin_nb2 mid_b2 ck_in0 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_pb2 mid_b2 ck_in0 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_nb2 ckb2 mid_b2 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_pb2 ckb2 mid_b2 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid_b2 mid_b2 vss {0.15f*cap_scale*wire_scale}

* buffer ck3 from ck_in3
Nin_n3 mid3 ck_in3 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_p3 mid3 ck_in3 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_n3 ck3 mid3 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_p3 ck3 mid3 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid3 mid3 vss {0.15f*cap_scale*wire_scale}

* buffer ckb3 from ck_in1
Nin_nb3 mid_b3 ck_in1 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ fanout 3 into the output stage
Nin_pb3 mid_b3 ck_in1 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ equal fins, p and n drive alike
Nout_nb3 ckb3 mid_b3 vss vss nmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ 20 ps edge into the 10 fF spine and ser4 gates
Nout_pb3 ckb3 mid_b3 vdd vdd pmos_rvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 $ matched to the pull-down for crossing
Cw_mid_b3 mid_b3 vss {0.15f*cap_scale*wire_scale}

.ends qclk_buf
