* Strobe duty-cycle corrector, sign and magnitude trim

.subckt dcc clk_in dsgn dm0 dm1 dm2 dm3 dm4 clk_out vdd vss mismatch=0

* Half-cell, a transmission gate onto one inverter gate unit, as in the fine delay line
.subckt dcc_load node en enb vdd vss cells=1 mismatch=0
Ntn node en cap vss nmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ passes the load in both directions with Ntp
Ntp node enb cap vdd pmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ passes the load in both directions with Ntn
Ncn dummy cap vss vss nmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ gate unit of the fine delay line
Ncp dummy cap vdd vdd pmos_lvt nfin={cells} adej={cells*1e-15} asej={cells*1e-15} pdej={cells*1.3e-7} psej={cells*1.3e-7} delvtrand={mismatch*agauss(0,0.025,1)/sqrt(cells)} $ gate unit of the fine delay line
Cw1 cap vss {cells*0.15f*cap_scale*wire_scale} $ wire of each half-cell
Cw2 dummy vss {cells*0.15f*cap_scale*wire_scale} $ wire of each half-cell
.ends dcc_load

* Decode the sign into the two load banks
Nsgn dsgnb dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives five NAND inputs
Nsgp dsgnb dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, drives five NAND inputs

Nnega0 negb0 dm0 negx0 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegb0 negx0 dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegc0 negb0 dm0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegd0 negb0 dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnege0 neg0 negb0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nnegf0 neg0 negb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposa0 posb0 dm0 posx0 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposb0 posx0 dsgnb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposc0 posb0 dm0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposd0 posb0 dsgnb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Npose0 pos0 posb0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposf0 pos0 posb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

Nnega1 negb1 dm1 negx1 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegb1 negx1 dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegc1 negb1 dm1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegd1 negb1 dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnege1 neg1 negb1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nnegf1 neg1 negb1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposa1 posb1 dm1 posx1 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposb1 posx1 dsgnb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposc1 posb1 dm1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposd1 posb1 dsgnb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Npose1 pos1 posb1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposf1 pos1 posb1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

Nnega2 negb2 dm2 negx2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegb2 negx2 dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegc2 negb2 dm2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegd2 negb2 dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnege2 neg2 negb2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nnegf2 neg2 negb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposa2 posb2 dm2 posx2 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposb2 posx2 dsgnb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposc2 posb2 dm2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposd2 posb2 dsgnb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Npose2 pos2 posb2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposf2 pos2 posb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

Nnega3 negb3 dm3 negx3 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegb3 negx3 dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegc3 negb3 dm3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegd3 negb3 dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnege3 neg3 negb3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nnegf3 neg3 negb3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposa3 posb3 dm3 posx3 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposb3 posx3 dsgnb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposc3 posb3 dm3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposd3 posb3 dsgnb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Npose3 pos3 posb3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposf3 pos3 posb3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

Nnega4 negb4 dm4 negx4 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegb4 negx4 dsgn vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegc4 negb4 dm4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnegd4 negb4 dsgn vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nnege4 neg4 negb4 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nnegf4 neg4 negb4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposa4 posb4 dm4 posx4 vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposb4 posx4 dsgnb vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposc4 posb4 dm4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Nposd4 posb4 dsgnb vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static select
Npose4 pos4 posb4 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates
Nposf4 pos4 posb4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(2)} $ static, up to sixteen switch gates

* Shorten the high time by the delay of the negative bank
N1an lag1b clk_in vss vss nmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ sets the trim unit, about 1.14 ps a load cell at ss, so 31 codes reach the 3-sigma part at the sigma's upper bound (7 fins gave +24.8 ps, 6 fins +29.2 ps)
N1ap lag1b clk_in vdd vdd pmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ restores lag1b fully within the input's low time with every load switched in
Xneg0 lag1b neg0 negb0 vdd vss dcc_load cells=1 mismatch={mismatch}
Xneg1 lag1b neg1 negb1 vdd vss dcc_load cells=2 mismatch={mismatch}
Xneg2 lag1b neg2 negb2 vdd vss dcc_load cells=4 mismatch={mismatch}
Xneg3 lag1b neg3 negb3 vdd vss dcc_load cells=8 mismatch={mismatch}
Xneg4 lag1b neg4 negb4 vdd vss dcc_load cells=16 mismatch={mismatch}
N1bn lag1 lag1b vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ light, only one NAND input to drive
N1bp lag1 lag1b vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ light, only one NAND input to drive
N1cn mid lag1 stack1 vss nmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ late input next to the output, stack twice the pull-up
N1dn stack1 clk_in vss vss nmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ stack twice the pull-up
N1cp mid lag1 vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ drives the second stage's NAND and load driver
N1dp mid clk_in vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ drives the second stage's NAND and load driver

* Lengthen it by the delay of the positive bank
N2an lag2b mid vss vss nmos_lvt nfin=5 adej=5e-15 asej=5e-15 pdej=6.5e-7 psej=6.5e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(5)} $ same unit as N1an, so both signs step alike and code 0 cancels
N2ap lag2b mid vdd vdd pmos_lvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(16)} $ restores lag2b fully within the shortened low time at ss
Xpos0 lag2b pos0 posb0 vdd vss dcc_load cells=1 mismatch={mismatch}
Xpos1 lag2b pos1 posb1 vdd vss dcc_load cells=2 mismatch={mismatch}
Xpos2 lag2b pos2 posb2 vdd vss dcc_load cells=4 mismatch={mismatch}
Xpos3 lag2b pos3 posb3 vdd vss dcc_load cells=8 mismatch={mismatch}
Xpos4 lag2b pos4 posb4 vdd vss dcc_load cells=16 mismatch={mismatch}
N2bn lag2 lag2b vss vss nmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ as N1bn
N2bp lag2 lag2b vdd vdd pmos_lvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(4)} $ as N1bp
N2cn clk_out lag2 stack2 vss nmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ as N1cn, so each edge passes the same gate kinds
N2dn stack2 mid vss vss nmos_lvt nfin=12 adej=12e-15 asej=12e-15 pdej=15.6e-7 psej=15.6e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(12)} $ as N1dn
N2cp clk_out lag2 vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ as N1cp, drives the dqs_buf input
N2dp clk_out mid vdd vdd pmos_lvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 delvtrand={mismatch*agauss(0,0.025,1)/sqrt(6)} $ as N1dp, drives the dqs_buf input

* Local wire load
Cw1 dsgnb vss {0.15f*cap_scale*wire_scale}
Cw2 negb0 vss {0.15f*cap_scale*wire_scale}
Cw3 negx0 vss {0.15f*cap_scale*wire_scale}
Cw4 neg0 vss {0.15f*cap_scale*wire_scale}
Cw5 posb0 vss {0.15f*cap_scale*wire_scale}
Cw6 posx0 vss {0.15f*cap_scale*wire_scale}
Cw7 pos0 vss {0.15f*cap_scale*wire_scale}
Cw8 negb1 vss {0.15f*cap_scale*wire_scale}
Cw9 negx1 vss {0.15f*cap_scale*wire_scale}
Cw10 neg1 vss {0.15f*cap_scale*wire_scale}
Cw11 posb1 vss {0.15f*cap_scale*wire_scale}
Cw12 posx1 vss {0.15f*cap_scale*wire_scale}
Cw13 pos1 vss {0.15f*cap_scale*wire_scale}
Cw14 negb2 vss {0.15f*cap_scale*wire_scale}
Cw15 negx2 vss {0.15f*cap_scale*wire_scale}
Cw16 neg2 vss {0.15f*cap_scale*wire_scale}
Cw17 posb2 vss {0.15f*cap_scale*wire_scale}
Cw18 posx2 vss {0.15f*cap_scale*wire_scale}
Cw19 pos2 vss {0.15f*cap_scale*wire_scale}
Cw20 negb3 vss {0.15f*cap_scale*wire_scale}
Cw21 negx3 vss {0.15f*cap_scale*wire_scale}
Cw22 neg3 vss {0.15f*cap_scale*wire_scale}
Cw23 posb3 vss {0.15f*cap_scale*wire_scale}
Cw24 posx3 vss {0.15f*cap_scale*wire_scale}
Cw25 pos3 vss {0.15f*cap_scale*wire_scale}
Cw26 negb4 vss {0.15f*cap_scale*wire_scale}
Cw27 negx4 vss {0.15f*cap_scale*wire_scale}
Cw28 neg4 vss {0.15f*cap_scale*wire_scale}
Cw29 posb4 vss {0.15f*cap_scale*wire_scale}
Cw30 posx4 vss {0.15f*cap_scale*wire_scale}
Cw31 pos4 vss {0.15f*cap_scale*wire_scale}
Cw32 lag1b vss {0.15f*cap_scale*wire_scale}
Cw33 lag1 vss {0.15f*cap_scale*wire_scale}
Cw34 stack1 vss {0.15f*cap_scale*wire_scale}
Cw35 mid vss {0.15f*cap_scale*wire_scale}
Cw36 lag2b vss {0.15f*cap_scale*wire_scale}
Cw37 lag2 vss {0.15f*cap_scale*wire_scale}
Cw38 stack2 vss {0.15f*cap_scale*wire_scale}
.ends dcc
