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
