Sampler: offset on the lane's pad network above its budget
==========================================================

The mismatch bench used to drive each sampler through 50 ohm and 205 fF with an ideal
ref network. On the lane's own network (bench DRAM through the coupled channel, 200 fF
pads, the driver with oe low, the termination at the calibrated code, 25 um of pad wire,
the VREF DAC with its 15 um wire, clocks from dqs_buf with the spine and the byte's other
fourteen clock loads, and the retimer behind q) the offsets are larger, and the even and
odd samplers no longer agree.

Over seeds 1 to 16, both samplers of each seed measured together:

=============================================  ============  ============  ============
figure (mV)                                    tt            ss            ff
=============================================  ============  ============  ============
offset sigma, pooled about each mean           3.04          3.49          3.11
mean offset, even / odd                        -0.5 / +2.4   +0.3 / +1.9   -3.0 / +2.9
nominal devices, even / odd                    -0.9 / +2.0   -0.4 / +1.7   -4.4 / +3.0
\|mean\| plus 3 sigma of even less odd         16.4          16.5          19.3
=============================================  ============  ============  ============

The plan allows a sigma of 2.0 mV, which is 8.5 mV for the 3-sigma difference. Two
things add to it. The random part is 3.0 to 3.5 mV, against 2.2 mV at ss on the old
bench, and with nominal devices the odd sampler switches 2 to 7 mV above the even one.
The split is in the kickback that reaches each sampler inside its own aperture. Averaged
over the clock edges of a nominal ramp run, the even and odd phases differ in the input
that the kick leaves (pad less VREF), and the difference does not depend on either
sampler's decision, so the decision memory of the other sampler is not its cause. The
clock edges match to within 3 ps and their slews to 0.3 ps, which is far too little on a
ramp of 4 uV/ps.

==========================================  ============  ============
pad less VREF after the clock (mV)           12 ps         18 ps
==========================================  ============  ============
tt, even phase (aperture 20 ps)             0.0           +0.7
tt, odd phase (aperture 17 ps)              -0.8          -1.4
ff, even phase (aperture 17 ps)             +0.1          +3.7
ff, odd phase (aperture 13 ps)              -2.3          +1.4
==========================================  ============  ============

In each phase both nodes are kicked down by the evaluating sampler, VREF about twice as
far as the pad, because VREF sees its 200 fF and the 1 pF behind 50 ohm, while the pad
sees about 20 ohm and 460 fF. In the odd phase only, an upward kick of the same 2 to 1
ratio comes first, from 6 to 15 ps, which is when the even sampler's reset begins. The
even sampler therefore decides on a raised input and the odd one on a lowered input. Why
the odd sampler's reset kicks so much less in the even phase is not found. The next runs
to make are the nominal ramp with the two samplers' clocks swapped (does the split follow
the instance or the phase) and one with VREF's local capacitance raised to match the
pad's time constant.

The input pair was not widened. Each sampler already adds about 16 fF to a pad that
carries about 270 fF of IP against 60 fF in the plan, and doubling the pair would halve
only its own share of the variance, since the latch pairs carry a large part of it. The
measured offsets of every seed go to the link model instead, so the margin is taken with
the real figures.
