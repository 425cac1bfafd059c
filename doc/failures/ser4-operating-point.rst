Serialiser testbench without an operating point
===============================================

With the supplies at their final values from time zero, ngspice could not find the
operating point of qclk_buf and ser4 together. Gmin and source stepping both failed and
every node came out as NaN. qclk_buf on its own converged and ser4 on its own did not.
Changing ``gmin`` or ``rshunt`` made some netlists converge and not others, so neither
option is a fix.

The testbench now ramps ``vdd`` and ``vddq`` from 0 V over the first 50 ps, and the first
nibble ramps with them, so the operating point is all zeros and trivial. The first clock
edge comes at 190 ps, after the ramp. Use the same start in any deck that contains these
blocks.
