* Strobe buffer, complementary sampler clocks
.subckt dqs_buf clk_in clk_e clk_o vdd vss mismatch=0

* Input inverter
Ninn in_b clk_in vss vss nmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ drives the split, light load on the fine line
Ninp in_b clk_in vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ drives the split, light load on the fine line

* Split, an inverter for clk_e against an always-on pass gate for clk_o
Ne1n e1 in_b vss vss nmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ fanout of four into the predriver
Ne1p e1 in_b vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ fanout of four into the predriver
No1n in_b vdd o1 vss nmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ pass gate matched to the inverter delay
No1p in_b vss o1 vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ pass gate matched to the inverter delay

* Predrivers
Ne2n e2 e1 vss vss nmos_lvt nfin=4 nf=6 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(24)} $ fanout of four into the driver
Ne2p e2 e1 vdd vdd pmos_lvt nfin=4 nf=6 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(24)} $ fanout of four into the driver
No2n o2 o1 vss vss nmos_lvt nfin=4 nf=6 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(24)} $ matches Ne2n
No2p o2 o1 vdd vdd pmos_lvt nfin=4 nf=6 adej=24e-15 asej=24e-15 pdej=31.2e-7 psej=31.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(24)} $ matches Ne2p

* Cross-couple e2 and o2 so that the outputs cross together
Nx1n o2 e2 vss vss nmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ a quarter of the predriver, aligns without latching
Nx1p o2 e2 vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ a quarter of the predriver, aligns without latching
Nx2n e2 o2 vss vss nmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ a quarter of the predriver, aligns without latching
Nx2p e2 o2 vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ a quarter of the predriver, aligns without latching

* Drivers, each into eight sampler clocks and the strobe spine
Nden clk_e e2 vss vss nmos_lvt nfin=4 nf=24 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(96)} $ about 20 ps edges at ss into eight sampler clocks (5 fF each) and the 24 fF spine
Ndep clk_e e2 vdd vdd pmos_lvt nfin=4 nf=24 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(96)} $ about 20 ps edges at ss into eight sampler clocks (5 fF each) and the 24 fF spine
Ndon clk_o o2 vss vss nmos_lvt nfin=4 nf=24 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(96)} $ matches Nden
Ndop clk_o o2 vdd vdd pmos_lvt nfin=4 nf=24 adej=96e-15 asej=96e-15 pdej=124.8e-7 psej=124.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(96)} $ matches Ndep

* Local wire load
Cw1 in_b vss {0.15f*cap_scale*wire_scale}
Cw2 e1 vss {0.15f*cap_scale*wire_scale}
Cw3 o1 vss {0.15f*cap_scale*wire_scale}
Cw4 e2 vss {0.15f*cap_scale*wire_scale}
Cw5 o2 vss {0.15f*cap_scale*wire_scale}
.ends dqs_buf
