* 4:1 serialiser
.subckt ser4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 dout vdd vss

* Launch the nibble at the 50 % point of a ck_in0 rising edge, once each 500 ps. The
* flip-flops sample it on ck2, about 290 ps later, and launches from 170 ps before to
* 200 ps after that edge pass at tt. Bit d0 reaches dout (50 %) 580 ps after launch.

* buffer local clocks from ck2 and ck0
Nffck_n ff_clk ckb2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives 24 fins of flip-flop clock
Nffck_p ff_clk ckb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives 24 fins of flip-flop clock
Nffckb_n ff_clk_b ck2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ mirror of ff_clk
Nffckb_p ff_clk_b ck2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ mirror of ff_clk
Nltck_n lat_clk ckb0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ same as the flip-flop clock buffer
Nltck_p lat_clk ckb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ same as the flip-flop clock buffer
Nltckb_n lat_clk_b ck0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ mirror of lat_clk
Nltckb_p lat_clk_b ck0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ mirror of lat_clk

* balance the load on ck1 and ck3 with unused copies of the local clock buffers
Ndum_n_ckb1 dummy1 ckb1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_p_ckb1 dummy1 ckb1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_n_ck1 dummy_b1 ck1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_p_ck1 dummy_b1 ck1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_n_ckb3 dummy3 ckb3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_p_ckb3 dummy3 ckb3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_n_ck3 dummy_b3 ck3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load
Ndum_p_ck3 dummy_b3 ck3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the local clock buffer load

* sample d0 on the rising edge of ck2
Ndin0_n din_b0 d0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Ndin0_p din_b0 d0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Nmtg0_n din_b0 ff_clk_b master0 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nmtg0_p din_b0 ff_clk master0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nminv0_n master_b0 master0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nminv0_p master_b0 master0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nmfb0_pd mfb_p0 master_b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nmfb0_pc master0 ff_clk_b mfb_p0 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb0_nc master0 ff_clk mfb_n0 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb0_nd mfb_n0 master_b0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nstg0_n master_b0 ff_clk slave0 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nstg0_p master_b0 ff_clk_b slave0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nsinv0_n slave_b0 slave0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsinv0_p slave_b0 slave0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsfb0_pd sfb_p0 slave_b0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nsfb0_pc slave0 ff_clk sfb_p0 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb0_nc slave0 ff_clk_b sfb_n0 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb0_nd sfb_n0 slave_b0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* sample d1 on the rising edge of ck2
Ndin1_n din_b1 d1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Ndin1_p din_b1 d1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Nmtg1_n din_b1 ff_clk_b master1 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nmtg1_p din_b1 ff_clk master1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nminv1_n master_b1 master1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nminv1_p master_b1 master1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nmfb1_pd mfb_p1 master_b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nmfb1_pc master1 ff_clk_b mfb_p1 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb1_nc master1 ff_clk mfb_n1 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb1_nd mfb_n1 master_b1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nstg1_n master_b1 ff_clk slave1 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nstg1_p master_b1 ff_clk_b slave1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nsinv1_n slave_b1 slave1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsinv1_p slave_b1 slave1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsfb1_pd sfb_p1 slave_b1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nsfb1_pc slave1 ff_clk sfb_p1 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb1_nc slave1 ff_clk_b sfb_n1 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb1_nd sfb_n1 slave_b1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* sample d2 on the rising edge of ck2
Ndin2_n din_b2 d2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Ndin2_p din_b2 d2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Nmtg2_n din_b2 ff_clk_b master2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nmtg2_p din_b2 ff_clk master2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nminv2_n master_b2 master2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nminv2_p master_b2 master2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nmfb2_pd mfb_p2 master_b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nmfb2_pc master2 ff_clk_b mfb_p2 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb2_nc master2 ff_clk mfb_n2 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb2_nd mfb_n2 master_b2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nstg2_n master_b2 ff_clk slave2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nstg2_p master_b2 ff_clk_b slave2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nsinv2_n slave_b2 slave2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsinv2_p slave_b2 slave2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsfb2_pd sfb_p2 slave_b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nsfb2_pc slave2 ff_clk sfb_p2 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb2_nc slave2 ff_clk_b sfb_n2 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb2_nd sfb_n2 slave_b2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* sample d3 on the rising edge of ck2
Ndin3_n din_b3 d3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Ndin3_p din_b3 d3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ isolates the input, one gate load to the logic
Nmtg3_n din_b3 ff_clk_b master3 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nmtg3_p din_b3 ff_clk master3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ master pass gate, open while ck2 is low
Nminv3_n master_b3 master3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nminv3_p master_b3 master3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the slave node and its fanout
Nmfb3_pd mfb_p3 master_b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nmfb3_pc master3 ff_clk_b mfb_p3 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb3_nc master3 ff_clk mfb_n3 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is high
Nmfb3_nd mfb_n3 master_b3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nstg3_n master_b3 ff_clk slave3 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nstg3_p master_b3 ff_clk_b slave3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ slave pass gate, open while ck2 is high
Nsinv3_n slave_b3 slave3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsinv3_p slave_b3 slave3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave keeper only
Nsfb3_pd sfb_p3 slave_b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nsfb3_pc slave3 ff_clk sfb_p3 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb3_nc slave3 ff_clk_b sfb_n3 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck2 is low
Nsfb3_nd sfb_n3 slave_b3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* invert bit 0 for the mux, no retiming needed
Nsel0_n sel_b0 slave0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nsel0_p sel_b0 slave0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch

* invert bit 1 for the mux, no retiming needed
Nsel1_n sel_b1 slave1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nsel1_p sel_b1 slave1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch

* hold bit 2 while ck0 is low, across its slot and the next sample on ck2
* The latches close on ck0 falling, which is ck2 rising, so their hold margin is the
* flip-flops' clock-to-output delay.
Nltg2_n slave2 lat_clk latch2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ latch pass gate, open while ck0 is high
Nltg2_p slave2 lat_clk_b latch2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ latch pass gate, open while ck0 is high
Nsel2_n sel_b2 latch2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nsel2_p sel_b2 latch2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nlfb2_pd lfb_p2 sel_b2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nlfb2_pc latch2 lat_clk lfb_p2 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck0 is low
Nlfb2_nc latch2 lat_clk_b lfb_n2 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck0 is low
Nlfb2_nd lfb_n2 sel_b2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* hold bit 3 while ck0 is low, across its slot and the next sample on ck2
Nltg3_n slave3 lat_clk latch3 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ latch pass gate, open while ck0 is high
Nltg3_p slave3 lat_clk_b latch3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ latch pass gate, open while ck0 is high
Nsel3_n sel_b3 latch3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nsel3_p sel_b3 latch3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the data fins of one mux branch
Nlfb3_pd lfb_p3 sel_b3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper
Nlfb3_pc latch3 lat_clk lfb_p3 vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck0 is low
Nlfb3_nc latch3 lat_clk_b lfb_n3 vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ keeper on while ck0 is low
Nlfb3_nd lfb_n3 sel_b3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ weak keeper

* gate slot k open while ck_k is high and ck_k+1 is low
* The slot gates and mux branches are lvt because they are two-high stacks at 0.7 V.
* Each gate opens a branch on its slow, stacked edge and closes the previous branch on
* its fast one, so the branches break before they make.
Nnand0_na slot_b0 ck0 nand_s0 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-up branch
Nnand0_nb nand_s0 ckb1 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnand0_pa slot_b0 ck0 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnand0_pb slot_b0 ckb1 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnor0_pa slot0 ckb0 nor_s0 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-down branch
Nnor0_pb nor_s0 ck1 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnor0_na slot0 ckb0 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnor0_nb slot0 ck1 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnand1_na slot_b1 ck1 nand_s1 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-up branch
Nnand1_nb nand_s1 ckb2 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnand1_pa slot_b1 ck1 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnand1_pb slot_b1 ckb2 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnor1_pa slot1 ckb1 nor_s1 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-down branch
Nnor1_pb nor_s1 ck2 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnor1_na slot1 ckb1 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnor1_nb slot1 ck2 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnand2_na slot_b2 ck2 nand_s2 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-up branch
Nnand2_nb nand_s2 ckb3 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnand2_pa slot_b2 ck2 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnand2_pb slot_b2 ckb3 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnor2_pa slot2 ckb2 nor_s2 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-down branch
Nnor2_pb nor_s2 ck3 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnor2_na slot2 ckb2 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnor2_nb slot2 ck3 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnand3_na slot_b3 ck3 nand_s3 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-up branch
Nnand3_nb nand_s3 ckb0 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnand3_pa slot_b3 ck3 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnand3_pb slot_b3 ckb0 vdd vdd pmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-up branch
Nnor3_pa slot3 ckb3 nor_s3 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack, opens the pull-down branch
Nnor3_pb nor_s3 ck0 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ two-high stack
Nnor3_na slot3 ckb3 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch
Nnor3_nb slot3 ck0 vss vss nmos_lvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ closes the pull-down branch

* drive the shared node with bit k during slot k
* The stack nodes are reset while ck_k is low. Otherwise they keep the previous nibble's
* level and move the next edge by about 4 ps with the data.
Nmux0_nt mux slot0 mux_n0 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-down, two-high
Nmux0_nb mux_n0 sel_b0 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nmux0_pt mux slot_b0 mux_p0 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-up, matched to the pull-down
Nmux0_pb mux_p0 sel_b0 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nrst0_n mux_n0 ckb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clears the stack node while ck_k is low
Nrst0_p mux_p0 ck0 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ sets the stack node while ck_k is low
Nmux1_nt mux slot1 mux_n1 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-down, two-high
Nmux1_nb mux_n1 sel_b1 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nmux1_pt mux slot_b1 mux_p1 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-up, matched to the pull-down
Nmux1_pb mux_p1 sel_b1 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nrst1_n mux_n1 ckb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clears the stack node while ck_k is low
Nrst1_p mux_p1 ck1 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ sets the stack node while ck_k is low
Nmux2_nt mux slot2 mux_n2 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-down, two-high
Nmux2_nb mux_n2 sel_b2 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nmux2_pt mux slot_b2 mux_p2 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-up, matched to the pull-down
Nmux2_pb mux_p2 sel_b2 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nrst2_n mux_n2 ckb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clears the stack node while ck_k is low
Nrst2_p mux_p2 ck2 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ sets the stack node while ck_k is low
Nmux3_nt mux slot3 mux_n3 vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-down, two-high
Nmux3_nb mux_n3 sel_b3 vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nmux3_pt mux slot_b3 mux_p3 vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ pull-up, matched to the pull-down
Nmux3_pb mux_p3 sel_b3 vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ data
Nrst3_n mux_n3 ckb3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clears the stack node while ck_k is low
Nrst3_p mux_p3 ck3 vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ sets the stack node while ck_k is low

* buffer the shared node to dout
Nobuf1_n mux_b mux vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ threshold below mid-rail evens out rise and fall
Nobuf1_p mux_b mux vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ threshold below mid-rail evens out rise and fall
Nobuf2_n dout mux_b vss vss nmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ 20 ps edge into the driver's pre-driver
Nobuf2_p dout mux_b vdd vdd pmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ 20 ps edge into the driver's pre-driver

* local wire load
Cw_ff_clk ff_clk vss {0.15f*cap_scale*wire_scale}
Cw_ff_clk_b ff_clk_b vss {0.15f*cap_scale*wire_scale}
Cw_lat_clk lat_clk vss {0.15f*cap_scale*wire_scale}
Cw_lat_clk_b lat_clk_b vss {0.15f*cap_scale*wire_scale}
Cw_dummy1 dummy1 vss {0.15f*cap_scale*wire_scale}
Cw_dummy_b1 dummy_b1 vss {0.15f*cap_scale*wire_scale}
Cw_dummy3 dummy3 vss {0.15f*cap_scale*wire_scale}
Cw_dummy_b3 dummy_b3 vss {0.15f*cap_scale*wire_scale}
Cw_din_b0 din_b0 vss {0.15f*cap_scale*wire_scale}
Cw_master0 master0 vss {0.15f*cap_scale*wire_scale}
Cw_master_b0 master_b0 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_p0 mfb_p0 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_n0 mfb_n0 vss {0.15f*cap_scale*wire_scale}
Cw_slave0 slave0 vss {0.15f*cap_scale*wire_scale}
Cw_slave_b0 slave_b0 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_p0 sfb_p0 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_n0 sfb_n0 vss {0.15f*cap_scale*wire_scale}
Cw_din_b1 din_b1 vss {0.15f*cap_scale*wire_scale}
Cw_master1 master1 vss {0.15f*cap_scale*wire_scale}
Cw_master_b1 master_b1 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_p1 mfb_p1 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_n1 mfb_n1 vss {0.15f*cap_scale*wire_scale}
Cw_slave1 slave1 vss {0.15f*cap_scale*wire_scale}
Cw_slave_b1 slave_b1 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_p1 sfb_p1 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_n1 sfb_n1 vss {0.15f*cap_scale*wire_scale}
Cw_din_b2 din_b2 vss {0.15f*cap_scale*wire_scale}
Cw_master2 master2 vss {0.15f*cap_scale*wire_scale}
Cw_master_b2 master_b2 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_p2 mfb_p2 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_n2 mfb_n2 vss {0.15f*cap_scale*wire_scale}
Cw_slave2 slave2 vss {0.15f*cap_scale*wire_scale}
Cw_slave_b2 slave_b2 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_p2 sfb_p2 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_n2 sfb_n2 vss {0.15f*cap_scale*wire_scale}
Cw_din_b3 din_b3 vss {0.15f*cap_scale*wire_scale}
Cw_master3 master3 vss {0.15f*cap_scale*wire_scale}
Cw_master_b3 master_b3 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_p3 mfb_p3 vss {0.15f*cap_scale*wire_scale}
Cw_mfb_n3 mfb_n3 vss {0.15f*cap_scale*wire_scale}
Cw_slave3 slave3 vss {0.15f*cap_scale*wire_scale}
Cw_slave_b3 slave_b3 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_p3 sfb_p3 vss {0.15f*cap_scale*wire_scale}
Cw_sfb_n3 sfb_n3 vss {0.15f*cap_scale*wire_scale}
Cw_sel_b0 sel_b0 vss {0.15f*cap_scale*wire_scale}
Cw_sel_b1 sel_b1 vss {0.15f*cap_scale*wire_scale}
Cw_latch2 latch2 vss {0.15f*cap_scale*wire_scale}
Cw_sel_b2 sel_b2 vss {0.15f*cap_scale*wire_scale}
Cw_lfb_p2 lfb_p2 vss {0.15f*cap_scale*wire_scale}
Cw_lfb_n2 lfb_n2 vss {0.15f*cap_scale*wire_scale}
Cw_latch3 latch3 vss {0.15f*cap_scale*wire_scale}
Cw_sel_b3 sel_b3 vss {0.15f*cap_scale*wire_scale}
Cw_lfb_p3 lfb_p3 vss {0.15f*cap_scale*wire_scale}
Cw_lfb_n3 lfb_n3 vss {0.15f*cap_scale*wire_scale}
Cw_slot0 slot0 vss {0.15f*cap_scale*wire_scale}
Cw_slot_b0 slot_b0 vss {0.15f*cap_scale*wire_scale}
Cw_nand_s0 nand_s0 vss {0.15f*cap_scale*wire_scale}
Cw_nor_s0 nor_s0 vss {0.15f*cap_scale*wire_scale}
Cw_slot1 slot1 vss {0.15f*cap_scale*wire_scale}
Cw_slot_b1 slot_b1 vss {0.15f*cap_scale*wire_scale}
Cw_nand_s1 nand_s1 vss {0.15f*cap_scale*wire_scale}
Cw_nor_s1 nor_s1 vss {0.15f*cap_scale*wire_scale}
Cw_slot2 slot2 vss {0.15f*cap_scale*wire_scale}
Cw_slot_b2 slot_b2 vss {0.15f*cap_scale*wire_scale}
Cw_nand_s2 nand_s2 vss {0.15f*cap_scale*wire_scale}
Cw_nor_s2 nor_s2 vss {0.15f*cap_scale*wire_scale}
Cw_slot3 slot3 vss {0.15f*cap_scale*wire_scale}
Cw_slot_b3 slot_b3 vss {0.15f*cap_scale*wire_scale}
Cw_nand_s3 nand_s3 vss {0.15f*cap_scale*wire_scale}
Cw_nor_s3 nor_s3 vss {0.15f*cap_scale*wire_scale}
Cw_mux_n0 mux_n0 vss {0.15f*cap_scale*wire_scale}
Cw_mux_p0 mux_p0 vss {0.15f*cap_scale*wire_scale}
Cw_mux_n1 mux_n1 vss {0.15f*cap_scale*wire_scale}
Cw_mux_p1 mux_p1 vss {0.15f*cap_scale*wire_scale}
Cw_mux_n2 mux_n2 vss {0.15f*cap_scale*wire_scale}
Cw_mux_p2 mux_p2 vss {0.15f*cap_scale*wire_scale}
Cw_mux_n3 mux_n3 vss {0.15f*cap_scale*wire_scale}
Cw_mux_p3 mux_p3 vss {0.15f*cap_scale*wire_scale}
Cw_mux mux vss {0.15f*cap_scale*wire_scale}
Cw_mux_b mux_b vss {0.15f*cap_scale*wire_scale}

.ends ser4
