Slow sampler clocks at ss
=========================

The first lane run at ss wrote without error and had a read eye of 76 mV by 0.73 UI at the
pad, yet 91 of 128 read bits were wrong. The pad voltage taken at the clk_e and clk_o
edges held the right bits, so the fault was behind the pad. clk_e rose in about 56 ps
(20 to 80 %), nearly half the 125 ps high time, because dqs_buf had been sized for 3 fF a
sampler clock input and the reworked sampler has about 5 fF, which with the 24 fF spine
makes about 70 fF on each phase.

The predrivers of dqs_buf are now 24 fins and the drivers 96 fins. With eight sampler
clock inputs and the spine on each phase, clk_e rises in 19 ps and falls in 14 ps at ss.
