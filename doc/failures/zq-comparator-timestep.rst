ZQ comparator: time step too small at latch decisions
=====================================================

The slow-ramp offset bench first ran with a 100 ps step limit, since the comparator is
clocked at 250 MHz. About one run in three stopped with a time step too small some 100 to
130 ps after a rising clock edge, at the moment the StrongARM outputs set the hold latch.
ngspice named ``zq_pin`` as the trouble node, but that is only the first node that is not
held by a source. The step fell by factors of 8 down to 1e-22 s, so Newton failed at every
step size, not the truncation error control. The kit's device models give Newton no voltage
limiting.

None of the following removed the failures: Gear or trapezoidal integration, KLU or the
sparse solver with stronger pivoting, gmin, rshunt, a changed reltol, abstol or chgtol,
smaller input devices, another threshold flavour, and a NOR latch in place of the
cross-coupled hold latch. Leaving out the 200 fF pad capacitance on ``zq_pin`` cleared one
simplified deck but not the full bench. The pin is a DC node, so the benches now leave it
out. Small changes of a load capacitance moved the failure from one seed to another, so it
is numerical.

A step limit of 10 ps removed them in all 16 seeds at tt, at about twice the cost, but not
at ff. There, two seeds in 16 also failed in the operating point at the start of the
transient, with KLU, on the balanced state of the hold latch, which is a DC solution too.
A ``.nodeset`` towards one state made the DC sweeps fail instead. The seeds that failed
passed on the slower path of the first seed: the sparse solver, an operating point before
the transient, and a 7 ps step.

Each seed therefore runs at 10 ps with KLU, and a seed that fails is repeated once on the
slower path, which the log reports. The transistor check of the ZQ codes starts from rest
with ``uic`` and the supplies ramped, as the lane does, so it needs no operating point.
The lane runs at 2 to 4 ps.

Two changes made while searching were kept, because they remove nodes that floated on
leakage. The latch tail is now held at ground during reset, and the NOR latch on the
output was replaced by a cross-coupled hold latch set by the two latch outputs.

The offset read by the ramp moves by up to 0.07 mV when the step limit changes between 10
and 20 ps, which is small against the 1.5 mV limit.
