* ZQ comparator, two preamps and a StrongARM latch
.subckt zq_cmp cmp_in ref clk up vdd vss mismatch=0

* up is high when cmp_in is above ref. That asks for a higher pull-down code in pd mode and a
* lower pull-up code in pu mode.

* bias current from vdd across a resistor
Nbias pbias pbias vdd vdd pmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ 10 uA at tt into the tail mirrors
Rbias pbias vss {40k*res_scale} $ tail currents scale as 1/res_scale, so the preamp output levels hold over corners

* first preamp
Nt1 tail1 pbias vdd vdd pmos_lvt nfin=4 nf=40 adej=160e-15 asej=160e-15 pdej=208e-7 psej=208e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(160)} $ 20 times the reference, 100 uA a side
Ni1 a1 cmp_in tail1 vdd pmos_sram nfin=4 nf=4096 adej=16384e-15 asej=16384e-15 pdej=21299.2e-7 psej=21299.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16384)} $ 16384 fins give 0.28 mV offset sigma for the pair, sram flavour so the drains stay saturated at ss
Nr1 b1 ref tail1 vdd pmos_sram nfin=4 nf=4096 adej=16384e-15 asej=16384e-15 pdej=21299.2e-7 psej=21299.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16384)} $ matches Ni1
Ra1 a1 vss {1.8k*res_scale} $ output near 0.19 V, which keeps the next pair saturated
Rb1 b1 vss {1.8k*res_scale} $ matches Ra1

* second preamp
Nt2 tail2 pbias vdd vdd pmos_lvt nfin=4 nf=20 adej=80e-15 asej=80e-15 pdej=104e-7 psej=104e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(80)} $ 10 times the reference, 50 uA a side
Ni2 a2 a1 tail2 vdd pmos_sram nfin=4 nf=1024 adej=4096e-15 asej=4096e-15 pdej=5324.8e-7 psej=5324.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4096)} $ 4096 fins, 0.55 mV sigma divided by the first gain of 5 to 7
Nr2 b2 b1 tail2 vdd pmos_sram nfin=4 nf=1024 adej=4096e-15 asej=4096e-15 pdej=5324.8e-7 psej=5324.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4096)} $ matches Ni2
Ra2 a2 vss {4k*res_scale} $ output near 0.21 V into the latch pair
Rb2 b2 vss {4k*res_scale} $ matches Ra2

* invert clk for the latch tail and reset
Nckp clkb clk vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ fan-out about 4 into tail and reset gates
Nckn clkb clk vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ matches the pmos

* latch tail and input pair
Nlt ltail clkb vdd vdd pmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ resolves within about 150 ps, far inside the 2 ns high phase
Nla da a2 ltail vdd pmos_lvt nfin=4 nf=128 adej=512e-15 asej=512e-15 pdej=665.6e-7 psej=665.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(512)} $ 512 fins, offset divided by a preamp gain of 25 to 50
Nlb db b2 ltail vdd pmos_lvt nfin=4 nf=128 adej=512e-15 asej=512e-15 pdej=665.6e-7 psej=665.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(512)} $ matches Nla

* cross-coupled pairs
Nxpa oa ob da vdd pmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ 32 fins, its offset referred through the preamps
Nxpb ob oa db vdd pmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ matches Nxpa
Nxna oa ob vss vss nmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ 16 fins, acts last so its share is small
Nxnb ob oa vss vss nmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ matches Nxna

* reset to ground while clk is low
Nrlt ltail clkb vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ holds the tail node, which would otherwise float on leakage
Nrda da clkb vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ empties the drains within the low half at ss
Nrdb db clkb vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nrda
Nroa oa clkb vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ clears the output node
Nrob ob clkb vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ matches Nroa

* hold the decision through reset in a weak latch, set by oa or ob
Nsq qb ob vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ four times the 1-fin hold pmos, so it always sets
Nsqb q oa vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ matches Nsq, so oa and ob see the same load
Nhqp q qb vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ weak, overridden by Nsqb
Nhqn q qb vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ weak
Nhbp qb q vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ matches Nhqp
Nhbn qb q vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ matches Nhqn

* drive up
Nupp up qb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ drives the logic input and its wire
Nupn up qb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ matches the pmos

* wire load
Cw1 pbias vss {0.15f*cap_scale*wire_scale}
Cw2 tail1 vss {0.15f*cap_scale*wire_scale}
Cw3 a1 vss {0.15f*cap_scale*wire_scale}
Cw4 b1 vss {0.15f*cap_scale*wire_scale}
Cw5 tail2 vss {0.15f*cap_scale*wire_scale}
Cw6 a2 vss {0.15f*cap_scale*wire_scale}
Cw7 b2 vss {0.15f*cap_scale*wire_scale}
Cw8 clkb vss {0.15f*cap_scale*wire_scale}
Cw9 ltail vss {0.15f*cap_scale*wire_scale}
Cw10 da vss {0.15f*cap_scale*wire_scale}
Cw11 db vss {0.15f*cap_scale*wire_scale}
Cw12 oa vss {0.15f*cap_scale*wire_scale}
Cw13 ob vss {0.15f*cap_scale*wire_scale}
Cw14 q vss {0.15f*cap_scale*wire_scale}
Cw15 qb vss {0.15f*cap_scale*wire_scale}
.ends zq_cmp
