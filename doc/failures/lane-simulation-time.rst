Lane transient too slow
=======================

The first lane deck had about 2,900 transistors and a 1 ps step limit over 38.8 ns. Each
BSIM-CMG evaluation costs about 9 us here, so the run took over an hour at tt, far beyond a
CI run. Half the transistors were the segment gates inside each of the 30 LVSTL legs, and
another 350 were the fourteen samplers that only load the strobe.

The legs now share one segment gate block (``leg_gate``) for each bank of six, the other
fourteen samplers are represented by their clock input alone (``sampler_clock_load``, in the
sampler's own file), and the step limit is 2 ps. A 5 ps limit was tried on an inverter chain
and failed with a time step too small, because the device models give Newton no voltage
limiting, so the limit stays at 2 ps.

That deck, 2,002 devices at 2 ps, still cost 7.6, 6.3 and 10.0 CPU s a simulated bit at tt,
ss and ff in the CI rehearsal of d5c0c2b. A short run at tt (two words each way) showed that
a quarter of its 9,915 time points were shorter than the limit. The bench PWL sources have
about 1,000 corners in those 16.75 ns, and ngspice forces a time point at every corner and
restarts at a tenth of the step after it, which accounts for two or three short steps a
corner. The four quarter-rate clocks alone held half of those corners.

Longer step limits gained less than they promised. At 4 ps the run took 21,535 Newton
iterations against 35,415 at 2 ps, but at 8 ps it still took 19,905, because 697 time
points were rejected and the corners still set the step. The pad eye at 8 ps was also
0.007 UI narrower and the write margin 1.5 mV lower than at 2 ps. With the clocks below,
6 and 8 ps gave 629 and 724 rejected points, only 4 % and 8 % fewer iterations than 4 ps,
and an early write margin 0.03 UI wider at 8 ps, so the limit is now 4 ps.

The deck now drives the quarter-rate clocks as tanh of a sine with the same 20 to 80 % time,
which has no corners, and places the other fourteen sampler clock inputs as two loads of
seven copies. The other bench sources were also tried with their PWL points in B-sources,
which set no breakpoints. That saved another 11 % of the iterations at tt, but a corner
that is not a breakpoint is only resolved to the step, and the pad eye in the short run at
ss came out 0.013 UI narrower than at 2 ps. Those sources therefore stay PWL. The guide
"Cost of the lane transient" lists the runs and their figures.
