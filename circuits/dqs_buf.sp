* Strobe buffer, complementary sampler clocks
.subckt dqs_buf clk_in clk_e clk_o vdd vss mismatch=0

* Input inverter
Ninn in_b clk_in vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ light load on the fine line
Ninp in_b clk_in vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ light load on the fine line

* Split, an inverter for clk_e against an always-on pass gate for clk_o
Ne1n e1 in_b vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ delay set against the pass gate
Ne1p e1 in_b vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ delay set against the pass gate
No1n in_b vdd o1 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ pass gate matched to the inverter delay
No1p in_b vss o1 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ pass gate matched to the inverter delay

* Predrivers
Ne2n e2 e1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ fanout of four into the driver
Ne2p e2 e1 vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ fanout of four into the driver
No2n o2 o1 vss vss nmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Ne2n
No2p o2 o1 vdd vdd pmos_lvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(8)} $ matches Ne2p

* Cross-couple e2 and o2 so that the outputs cross together
Nx1n o2 e2 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ a quarter of the predriver, aligns without latching
Nx1p o2 e2 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ a quarter of the predriver, aligns without latching
Nx2n e2 o2 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ matches Nx1n
Nx2p e2 o2 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ matches Nx1p

* Drivers, each into eight sampler clocks and the strobe spine
Nden clk_e e2 vss vss nmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ about 20 ps edges into 50 to 80 fF
Ndep clk_e e2 vdd vdd pmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ about 20 ps edges into 50 to 80 fF
Ndon clk_o o2 vss vss nmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ matches Nden
Ndop clk_o o2 vdd vdd pmos_lvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(32)} $ matches Ndep

* Local wire load
Cw1 in_b vss {0.15f*cap_scale*wire_scale}
Cw2 e1 vss {0.15f*cap_scale*wire_scale}
Cw3 o1 vss {0.15f*cap_scale*wire_scale}
Cw4 e2 vss {0.15f*cap_scale*wire_scale}
Cw5 o2 vss {0.15f*cap_scale*wire_scale}
.ends dqs_buf
