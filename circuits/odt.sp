* On-die termination, 40 ohm to vss
.subckt odt en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss

* six pull-down legs held on by en
X1 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
X2 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
X3 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
X4 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
X5 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
X6 en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
.ends odt
