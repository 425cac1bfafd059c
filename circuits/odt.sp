* On-die termination of the strobe pads, 40 ohm to vss
.subckt odt en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss

* shared segment gates, held on by en
Xgate en pd0 pd1 pd2 pd3 pd4 pd5 pd6 g0 g1 g2 g3 g4 g5 g6 vdd vss leg_gate

* six pull-down legs
X1 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd
X2 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd
X3 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd
X4 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd
X5 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd
X6 g0 g1 g2 g3 g4 g5 g6 pad vss leg_pd

* wire load
Cg0 g0 vss {0.15f*cap_scale*wire_scale}
Cg1 g1 vss {0.15f*cap_scale*wire_scale}
Cg2 g2 vss {0.15f*cap_scale*wire_scale}
Cg3 g3 vss {0.15f*cap_scale*wire_scale}
Cg4 g4 vss {0.15f*cap_scale*wire_scale}
Cg5 g5 vss {0.15f*cap_scale*wire_scale}
Cg6 g6 vss {0.15f*cap_scale*wire_scale}
.ends odt
