* Strobe coarse delay, 16 taps

.subckt dly_coarse clk_in csel0 csel1 csel2 csel3 clk_out vdd vss mismatch=0

* Load of 5 fine half-cells, always switched on
.subckt dly_coarse_load node vdd vss mismatch=0
Ntn node vdd cap vss nmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ switches of 5 fine half-cells in parallel
Ntp node vss cap vdd pmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ switches of 5 fine half-cells in parallel
Ncn dummy cap vss vss nmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ gate units of 5 fine half-cells
Ncp dummy cap vdd vdd pmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ gate units of 5 fine half-cells
Cw1 cap vss {0.75f*cap_scale*wire_scale} $ wire of 5 half-cells
Cw2 dummy vss {0.75f*cap_scale*wire_scale} $ wire of 5 half-cells
.ends dly_coarse_load

* One delay stage, two loaded inverters
.subckt dly_coarse_stage in out vdd vss mismatch=0
Nan mid in vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ sets the unit-load step with the fine driver
Nap mid in vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ balanced with Nan
Xlm mid vdd vss dly_coarse_load mismatch={mismatch}
Nbn out mid vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ matches Nan
Nbp out mid vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ matches Nap
Xlo out vdd vss dly_coarse_load mismatch={mismatch}
Cw1 mid vss {0.15f*cap_scale*wire_scale}
.ends dly_coarse_stage

* Inverting 2:1 mux, sel high takes in1
.subckt dly_coarse_mux2 in0 in1 sel selb out vdd vss mismatch=0
N0p1 p0 in0 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ stack of two, same drive both ways
N0p2 out sel p0 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ off when in1 is taken
N0n2 out selb n0 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ off when in1 is taken
N0n1 n0 in0 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ stack of two, same drive both ways
N1p1 p1 in1 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ mirrors N0p1
N1p2 out selb p1 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ mirrors N0p2
N1n2 out sel n1 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ mirrors N0n2
N1n1 n1 in1 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ mirrors N0n1
Cw1 p0 vss {0.15f*cap_scale*wire_scale}
Cw2 n0 vss {0.15f*cap_scale*wire_scale}
Cw3 p1 vss {0.15f*cap_scale*wire_scale}
Cw4 n1 vss {0.15f*cap_scale*wire_scale}
.ends dly_coarse_mux2

* Buffer the selects, both polarities from equal inverters
Nin0 cselb0 csel0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip0 cselb0 csel0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn0 s0 cselb0 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nsp0 s0 cselb0 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nbn0 sb0 s0 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsn0
Nbp0 sb0 s0 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsp0
Nin1 cselb1 csel1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip1 cselb1 csel1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn1 s1 cselb1 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nsp1 s1 cselb1 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nbn1 sb1 s1 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsn1
Nbp1 sb1 s1 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsp1
Nin2 cselb2 csel2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip2 cselb2 csel2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn2 s2 cselb2 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nsp2 s2 cselb2 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nbn2 sb2 s2 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsn2
Nbp2 sb2 s2 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsp2
Nin3 cselb3 csel3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nip3 cselb3 csel3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives one inverter
Nsn3 s3 cselb3 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nsp3 s3 cselb3 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the select gates against mux kick
Nbn3 sb3 s3 vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsn3
Nbp3 sb3 s3 vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ same as Nsp3

* Chain taps t0 to t15, a dummy stage input loads t15 like the others
Xs0 clk_in t0 vdd vss dly_coarse_stage mismatch={mismatch}
Xs1 t0 t1 vdd vss dly_coarse_stage mismatch={mismatch}
Xs2 t1 t2 vdd vss dly_coarse_stage mismatch={mismatch}
Xs3 t2 t3 vdd vss dly_coarse_stage mismatch={mismatch}
Xs4 t3 t4 vdd vss dly_coarse_stage mismatch={mismatch}
Xs5 t4 t5 vdd vss dly_coarse_stage mismatch={mismatch}
Xs6 t5 t6 vdd vss dly_coarse_stage mismatch={mismatch}
Xs7 t6 t7 vdd vss dly_coarse_stage mismatch={mismatch}
Xs8 t7 t8 vdd vss dly_coarse_stage mismatch={mismatch}
Xs9 t8 t9 vdd vss dly_coarse_stage mismatch={mismatch}
Xs10 t9 t10 vdd vss dly_coarse_stage mismatch={mismatch}
Xs11 t10 t11 vdd vss dly_coarse_stage mismatch={mismatch}
Xs12 t11 t12 vdd vss dly_coarse_stage mismatch={mismatch}
Xs13 t12 t13 vdd vss dly_coarse_stage mismatch={mismatch}
Xs14 t13 t14 vdd vss dly_coarse_stage mismatch={mismatch}
Xs15 t14 t15 vdd vss dly_coarse_stage mismatch={mismatch}
Ndn tend t15 vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ dummy, same gate load as a stage input
Ndp tend t15 vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ dummy, same gate load as a stage input

* Predecode the selects, low bits to a0..a3, high bits to b0..b3
Na0p1 ap0 csel0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na0p2 a0 csel1 ap0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na0n1 a0 csel0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na0n2 a0 csel1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na1p1 ap1 cselb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na1p2 a1 csel1 ap1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na1n1 a1 cselb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na1n2 a1 csel1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na2p1 ap2 csel0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na2p2 a2 cselb1 ap2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na2n1 a2 csel0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na2n2 a2 cselb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na3p1 ap3 cselb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na3p2 a3 cselb1 ap3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Na3n1 a3 cselb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Na3n2 a3 cselb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb0p1 bp0 csel2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb0p2 b0 csel3 bp0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb0n1 b0 csel2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb0n2 b0 csel3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb1p1 bp1 cselb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb1p2 b1 csel3 bp1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb1n1 b1 cselb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb1n2 b1 csel3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb2p1 bp2 csel2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb2p2 b2 cselb3 bp2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb2n1 b2 csel2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb2n2 b2 cselb3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb3p1 bp3 cselb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb3p2 b3 cselb3 bp3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static
Nb3n1 b3 cselb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Nb3n2 b3 cselb3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static

* Gate each tap with its decode, so only the selected tap reaches the tree
Ng0p tb0 t0 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng0pa tb0 a0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng0pb tb0 b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng0n tb0 t0 g0x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng0na g0x a0 g0y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng0nb g0y b0 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng1p tb1 t1 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng1pa tb1 a1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng1pb tb1 b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng1n tb1 t1 g1x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng1na g1x a1 g1y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng1nb g1y b0 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng2p tb2 t2 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng2pa tb2 a2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng2pb tb2 b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng2n tb2 t2 g2x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng2na g2x a2 g2y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng2nb g2y b0 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng3p tb3 t3 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng3pa tb3 a3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng3pb tb3 b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng3n tb3 t3 g3x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng3na g3x a3 g3y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng3nb g3y b0 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng4p tb4 t4 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng4pa tb4 a0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng4pb tb4 b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng4n tb4 t4 g4x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng4na g4x a0 g4y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng4nb g4y b1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng5p tb5 t5 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng5pa tb5 a1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng5pb tb5 b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng5n tb5 t5 g5x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng5na g5x a1 g5y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng5nb g5y b1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng6p tb6 t6 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng6pa tb6 a2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng6pb tb6 b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng6n tb6 t6 g6x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng6na g6x a2 g6y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng6nb g6y b1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng7p tb7 t7 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng7pa tb7 a3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng7pb tb7 b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng7n tb7 t7 g7x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng7na g7x a3 g7y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng7nb g7y b1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng8p tb8 t8 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng8pa tb8 a0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng8pb tb8 b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng8n tb8 t8 g8x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng8na g8x a0 g8y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng8nb g8y b2 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng9p tb9 t9 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng9pa tb9 a1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng9pb tb9 b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng9n tb9 t9 g9x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng9na g9x a1 g9y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng9nb g9y b2 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng10p tb10 t10 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng10pa tb10 a2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng10pb tb10 b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng10n tb10 t10 g10x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng10na g10x a2 g10y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng10nb g10y b2 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng11p tb11 t11 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng11pa tb11 a3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng11pb tb11 b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng11n tb11 t11 g11x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng11na g11x a3 g11y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng11nb g11y b2 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng12p tb12 t12 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng12pa tb12 a0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng12pb tb12 b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng12n tb12 t12 g12x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng12na g12x a0 g12y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng12nb g12y b3 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng13p tb13 t13 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng13pa tb13 a1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng13pb tb13 b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng13n tb13 t13 g13x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng13na g13x a1 g13y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng13nb g13y b3 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng14p tb14 t14 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng14pa tb14 a2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng14pb tb14 b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng14n tb14 t14 g14x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng14na g14x a2 g14y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng14nb g14y b3 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng15p tb15 t15 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng15pa tb15 a3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng15pb tb15 b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ static
Ng15n tb15 t15 g15x vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ tap input nearest the output on every tap
Ng15na g15x a3 g15y vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up
Ng15nb g15y b3 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ wide so the stack drives like the pull-up

* Select the tap, a four-level tree so every tap sees the same path
Xm1_0 tb0 tb1 s0 sb0 m1_0 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_1 tb2 tb3 s0 sb0 m1_1 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_2 tb4 tb5 s0 sb0 m1_2 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_3 tb6 tb7 s0 sb0 m1_3 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_4 tb8 tb9 s0 sb0 m1_4 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_5 tb10 tb11 s0 sb0 m1_5 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_6 tb12 tb13 s0 sb0 m1_6 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm1_7 tb14 tb15 s0 sb0 m1_7 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm2_0 m1_0 m1_1 s1 sb1 m2_0 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm2_1 m1_2 m1_3 s1 sb1 m2_1 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm2_2 m1_4 m1_5 s1 sb1 m2_2 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm2_3 m1_6 m1_7 s1 sb1 m2_3 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm3_0 m2_0 m2_1 s2 sb2 m3_0 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm3_1 m2_2 m2_3 s2 sb2 m3_1 vdd vss dly_coarse_mux2 mismatch={mismatch}
Xm4 m3_0 m3_1 s3 sb3 m4 vdd vss dly_coarse_mux2 mismatch={mismatch}

* Buffer to the fine line
Nbn clk_out m4 vss vss nmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ drives like a chain stage into the fine line
Nbp clk_out m4 vdd vdd pmos_lvt nfin=9 adej=9e-15 asej=9e-15 pdej=11.7e-7 psej=11.7e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(9)} $ balanced with Nbn

* Local wire load
Cw1 cselb0 vss {0.15f*cap_scale*wire_scale}
Cw2 cselb1 vss {0.15f*cap_scale*wire_scale}
Cw3 cselb2 vss {0.15f*cap_scale*wire_scale}
Cw4 cselb3 vss {0.15f*cap_scale*wire_scale}
Cw5 s0 vss {0.15f*cap_scale*wire_scale}
Cw6 s1 vss {0.15f*cap_scale*wire_scale}
Cw7 s2 vss {0.15f*cap_scale*wire_scale}
Cw8 s3 vss {0.15f*cap_scale*wire_scale}
Cw9 sb0 vss {0.15f*cap_scale*wire_scale}
Cw10 sb1 vss {0.15f*cap_scale*wire_scale}
Cw11 sb2 vss {0.15f*cap_scale*wire_scale}
Cw12 sb3 vss {0.15f*cap_scale*wire_scale}
Cw13 t0 vss {0.15f*cap_scale*wire_scale}
Cw14 t1 vss {0.15f*cap_scale*wire_scale}
Cw15 t2 vss {0.15f*cap_scale*wire_scale}
Cw16 t3 vss {0.15f*cap_scale*wire_scale}
Cw17 t4 vss {0.15f*cap_scale*wire_scale}
Cw18 t5 vss {0.15f*cap_scale*wire_scale}
Cw19 t6 vss {0.15f*cap_scale*wire_scale}
Cw20 t7 vss {0.15f*cap_scale*wire_scale}
Cw21 t8 vss {0.15f*cap_scale*wire_scale}
Cw22 t9 vss {0.15f*cap_scale*wire_scale}
Cw23 t10 vss {0.15f*cap_scale*wire_scale}
Cw24 t11 vss {0.15f*cap_scale*wire_scale}
Cw25 t12 vss {0.15f*cap_scale*wire_scale}
Cw26 t13 vss {0.15f*cap_scale*wire_scale}
Cw27 t14 vss {0.15f*cap_scale*wire_scale}
Cw28 t15 vss {0.15f*cap_scale*wire_scale}
Cw29 tend vss {0.15f*cap_scale*wire_scale}
Cw30 m1_0 vss {0.15f*cap_scale*wire_scale}
Cw31 m1_1 vss {0.15f*cap_scale*wire_scale}
Cw32 m1_2 vss {0.15f*cap_scale*wire_scale}
Cw33 m1_3 vss {0.15f*cap_scale*wire_scale}
Cw34 m1_4 vss {0.15f*cap_scale*wire_scale}
Cw35 m1_5 vss {0.15f*cap_scale*wire_scale}
Cw36 m1_6 vss {0.15f*cap_scale*wire_scale}
Cw37 m1_7 vss {0.15f*cap_scale*wire_scale}
Cw38 m2_0 vss {0.15f*cap_scale*wire_scale}
Cw39 m2_1 vss {0.15f*cap_scale*wire_scale}
Cw40 m2_2 vss {0.15f*cap_scale*wire_scale}
Cw41 m2_3 vss {0.15f*cap_scale*wire_scale}
Cw42 m3_0 vss {0.15f*cap_scale*wire_scale}
Cw43 m3_1 vss {0.15f*cap_scale*wire_scale}
Cw44 m4 vss {0.15f*cap_scale*wire_scale}
Cw45 tb0 vss {0.15f*cap_scale*wire_scale}
Cw46 tb1 vss {0.15f*cap_scale*wire_scale}
Cw47 tb2 vss {0.15f*cap_scale*wire_scale}
Cw48 tb3 vss {0.15f*cap_scale*wire_scale}
Cw49 tb4 vss {0.15f*cap_scale*wire_scale}
Cw50 tb5 vss {0.15f*cap_scale*wire_scale}
Cw51 tb6 vss {0.15f*cap_scale*wire_scale}
Cw52 tb7 vss {0.15f*cap_scale*wire_scale}
Cw53 tb8 vss {0.15f*cap_scale*wire_scale}
Cw54 tb9 vss {0.15f*cap_scale*wire_scale}
Cw55 tb10 vss {0.15f*cap_scale*wire_scale}
Cw56 tb11 vss {0.15f*cap_scale*wire_scale}
Cw57 tb12 vss {0.15f*cap_scale*wire_scale}
Cw58 tb13 vss {0.15f*cap_scale*wire_scale}
Cw59 tb14 vss {0.15f*cap_scale*wire_scale}
Cw60 tb15 vss {0.15f*cap_scale*wire_scale}
Cw61 g0x vss {0.15f*cap_scale*wire_scale}
Cw62 g0y vss {0.15f*cap_scale*wire_scale}
Cw63 g1x vss {0.15f*cap_scale*wire_scale}
Cw64 g1y vss {0.15f*cap_scale*wire_scale}
Cw65 g2x vss {0.15f*cap_scale*wire_scale}
Cw66 g2y vss {0.15f*cap_scale*wire_scale}
Cw67 g3x vss {0.15f*cap_scale*wire_scale}
Cw68 g3y vss {0.15f*cap_scale*wire_scale}
Cw69 g4x vss {0.15f*cap_scale*wire_scale}
Cw70 g4y vss {0.15f*cap_scale*wire_scale}
Cw71 g5x vss {0.15f*cap_scale*wire_scale}
Cw72 g5y vss {0.15f*cap_scale*wire_scale}
Cw73 g6x vss {0.15f*cap_scale*wire_scale}
Cw74 g6y vss {0.15f*cap_scale*wire_scale}
Cw75 g7x vss {0.15f*cap_scale*wire_scale}
Cw76 g7y vss {0.15f*cap_scale*wire_scale}
Cw77 g8x vss {0.15f*cap_scale*wire_scale}
Cw78 g8y vss {0.15f*cap_scale*wire_scale}
Cw79 g9x vss {0.15f*cap_scale*wire_scale}
Cw80 g9y vss {0.15f*cap_scale*wire_scale}
Cw81 g10x vss {0.15f*cap_scale*wire_scale}
Cw82 g10y vss {0.15f*cap_scale*wire_scale}
Cw83 g11x vss {0.15f*cap_scale*wire_scale}
Cw84 g11y vss {0.15f*cap_scale*wire_scale}
Cw85 g12x vss {0.15f*cap_scale*wire_scale}
Cw86 g12y vss {0.15f*cap_scale*wire_scale}
Cw87 g13x vss {0.15f*cap_scale*wire_scale}
Cw88 g13y vss {0.15f*cap_scale*wire_scale}
Cw89 g14x vss {0.15f*cap_scale*wire_scale}
Cw90 g14y vss {0.15f*cap_scale*wire_scale}
Cw91 g15x vss {0.15f*cap_scale*wire_scale}
Cw92 g15y vss {0.15f*cap_scale*wire_scale}
Cw93 a0 vss {0.15f*cap_scale*wire_scale}
Cw94 a1 vss {0.15f*cap_scale*wire_scale}
Cw95 a2 vss {0.15f*cap_scale*wire_scale}
Cw96 a3 vss {0.15f*cap_scale*wire_scale}
Cw97 b0 vss {0.15f*cap_scale*wire_scale}
Cw98 b1 vss {0.15f*cap_scale*wire_scale}
Cw99 b2 vss {0.15f*cap_scale*wire_scale}
Cw100 b3 vss {0.15f*cap_scale*wire_scale}
Cw101 ap0 vss {0.15f*cap_scale*wire_scale}
Cw102 ap1 vss {0.15f*cap_scale*wire_scale}
Cw103 ap2 vss {0.15f*cap_scale*wire_scale}
Cw104 ap3 vss {0.15f*cap_scale*wire_scale}
Cw105 bp0 vss {0.15f*cap_scale*wire_scale}
Cw106 bp1 vss {0.15f*cap_scale*wire_scale}
Cw107 bp2 vss {0.15f*cap_scale*wire_scale}
Cw108 bp3 vss {0.15f*cap_scale*wire_scale}
.ends dly_coarse
