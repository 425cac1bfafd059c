* StrongARM sampler, PMOS input
.subckt sampler in ref clk q qb vdd vss mismatch=0

* Devices in the signal path are lvt, because rvt gives about 125 ps clk-to-q at ss against a 75 ps budget.

* invert clock for the tail and reset
Nckp clkb clk vdd vdd pmos_lvt nfin=4 nf=10 adej=40e-15 asej=40e-15 pdej=52e-7 psej=52e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(40)} $ starts the reset soon after the falling edge
Nckn clkb clk vss vss nmos_lvt nfin=4 nf=12 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(48)} $ turns the tail on about 15 ps after clk at ss

* isolate the inputs from the equaliser outputs
* Both samplers share the equaliser's outputs and run on complementary clocks, so one's reset kick
* lands in the other's aperture. Each gate therefore sits behind its own resistor.
Rin in in_gate {150*res_scale}
Rref ref ref_gate {150*res_scale}

* tail and input pair
Ntail tail clkb vdd vdd pmos_lvt nfin=4 nf=44 adej=176e-15 asej=176e-15 pdej=228.8e-7 psej=228.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(176)} $ scaled with the input pair
Nin drain_in in_gate tail vdd pmos_lvt nfin=4 nf=96 adej=384e-15 asej=384e-15 pdej=499.2e-7 psej=499.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(384)} $ 384 fins, offset against pad capacitance
Nref drain_ref ref_gate tail vdd pmos_lvt nfin=4 nf=96 adej=384e-15 asej=384e-15 pdej=499.2e-7 psej=499.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(384)} $ matches Nin

* cross-coupled latch
Nlpi out_in out_ref drain_in vdd pmos_lvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ 128 fins, its shift reaches the input at about half and carries the largest share of offset
Nlpr out_ref out_in drain_ref vdd pmos_lvt nfin=4 nf=32 adej=128e-15 asej=128e-15 pdej=166.4e-7 psej=166.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(128)} $ matches Nlpi
Nlni out_in out_ref vss vss nmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ 32 fins, acts last so its share is small
Nlnr out_ref out_in vss vss nmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ matches Nlni

* reset to ground while clk is low
* The two sides are also shorted, so a reset that ends early leaves no memory of the last bit.
Nrdi drain_in clkb vss vss nmos_lvt nfin=4 nf=12 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(48)} $ empties drain and tail charge before the next rising edge at ss
Nrdr drain_ref clkb vss vss nmos_lvt nfin=4 nf=12 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(48)} $ matches Nrdi
Nqd drain_in clkb drain_ref vss nmos_lvt nfin=4 nf=6 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(24)} $ shorts the drains
Nroi out_in clkb vss vss nmos_lvt nfin=4 nf=3 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ output node
Nror out_ref clkb vss vss nmos_lvt nfin=4 nf=3 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ matches Nroi
Nqo out_in clkb out_ref vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ shorts the outputs

* buffer the latch nodes twice
* Each latch node drives one inverter gate and nothing else, so its load never depends on q.
Nbip out_inb out_in vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ light load on out_in
Nbin out_inb out_in vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ fast fall starts both output paths
Nbrp out_refb out_ref vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ matches Nbip
Nbrn out_refb out_ref vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nbin
Ndip out_ind out_inb vdd vdd pmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ fast rise turns on the q pull-down
Ndin out_ind out_inb vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ light
Ndrp out_refd out_refb vdd vdd pmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Ndip
Ndrn out_refd out_refb vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ matches Ndin

* drive q and qb
Nqp q out_refb vdd vdd pmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ sets q into the retimer load
Nqn q out_ind vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ clears q, no series stack
Nqbp qb out_inb vdd vdd pmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nqp
Nqbn qb out_refd vss vss nmos_lvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Nqn

* hold q and qb through reset
Nkqp q qb vdd vdd pmos_lvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ weak keeper, overridden by Nqp and Nqn
Nkqn q qb vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ weak keeper
Nkbp qb q vdd vdd pmos_lvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ matches Nkqp
Nkbn qb q vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(1)} $ matches Nkqn

* local wire load
Cw1 clkb vss {0.15f*cap_scale*wire_scale}
Cw2 tail vss {0.15f*cap_scale*wire_scale}
Cw3 drain_in vss {0.15f*cap_scale*wire_scale}
Cw4 drain_ref vss {0.15f*cap_scale*wire_scale}
Cw5 out_in vss {0.15f*cap_scale*wire_scale}
Cw6 out_ref vss {0.15f*cap_scale*wire_scale}
Cw7 out_inb vss {0.15f*cap_scale*wire_scale}
Cw8 out_refb vss {0.15f*cap_scale*wire_scale}
Cw9 out_ind vss {0.15f*cap_scale*wire_scale}
Cw10 out_refd vss {0.15f*cap_scale*wire_scale}
Cw11 q vss {0.15f*cap_scale*wire_scale}
Cw12 qb vss {0.15f*cap_scale*wire_scale}
Cw13 in_gate vss {0.15f*cap_scale*wire_scale}
Cw14 ref_gate vss {0.15f*cap_scale*wire_scale}
.ends sampler
