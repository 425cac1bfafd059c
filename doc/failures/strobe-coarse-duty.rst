Duty cycle lost in each coarse stage
====================================

With the strobe driven through the channel, clk_e's high time falls with the coarse code.
At tt it is 1.2 ps short at coarse code 0 and 2.7 ps short at coarse code 15, and at ss
2.7 ps and 5.2 ps, so each stage takes about 0.1 ps (tt) and 0.17 ps (ss) from the high
time. A stage is two inverters. Its output carries the tap gate (four p and four n fins) on
top of the next stage, while its middle node carries only the second inverter. A rising
output edge is pulled up through the output's larger load and a falling one through the
middle's smaller load, and the lvt pull-up is the weaker device, so the rising edge comes
later than the falling edge in every stage.

The fix is a dummy tap gate on the middle node of each stage, so that both nodes carry
the same load and every edge passes one pull-up and one pull-down through equal loads. It
has not been simulated yet. It adds about 8 fins of gate to each stage, which lengthens the
coarse step and lowers the fine full scale over it by a few percent.
