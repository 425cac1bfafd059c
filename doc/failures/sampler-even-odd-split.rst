Sampler: even and odd offsets split by unequal kickback
=======================================================

On the lane's pad network the odd sampler switched 2 to 7 mV above the even one with
nominal devices, and the offset sigma was 3.0 to 3.5 mV against 2.0 mV in the plan. Over
seeds 1 to 16 the 3-sigma difference of the two samplers was 16.4 mV at tt, 16.5 mV at ss
and 19.3 mV at ff, against 8.5 mV.

Cause of the split
------------------

Each evaluation and each reset of a sampler pushes nearly the same charge into ``in`` and
``ref``. A reset begins when ``clkb`` rises, and the tail switch's gate then lifts the tail
and, through the input pair, both inputs. Because ``clk_o`` is the complement of ``clk_e``,
the even sampler's reset falls just before the odd sampler's decision. The pad holds the
charge on about 460 fF behind about 20 ohm (termination and channel), while ``vref`` held
it on 200 fF behind 50 ohm to the 1 pF decoupling capacitor. A linear model of the two
networks puts ``vref`` 2.8 times as far as the pad 10 ps after a kick, so the odd sampler
decided on an input lowered by the even sampler's reset.

With nominal devices the two samplers are the same circuit on the same nets, so the run
with their clocks swapped was not made. The split belongs to the phase, and the fix below
does not depend on which phase kicks first.

Cause of the random part
------------------------

A fit of the offsets of every seed against the threshold shifts that each run prints
gives, at ss, 0.95 times the input pair's difference plus 0.57 times the difference of the
PMOS latch pair (``Nlpi``, ``Nlpr``), with 1.2 mV left over (0.91 and 0.47 at tt, 0.87 and
0.48 at ff). With 64 fins the latch pair's difference has a sigma of 4.5 mV, so it
carried about 2.5 mV of the 3.5 mV, and the input pair about 1.8 mV.

Fix
---

The DAC output is built like the pad: 430 fF at ``vref`` behind 20 ohm to the 1 pF
decoupling capacitor, so in the first 15 ps a kick moves both inputs by nearly the same
amount (1.3 times instead of 2.8 times in the linear model at 10 ps). The DAC string and
tap switches were made twice as strong at the same time, so the larger capacitance still
settles within budget (see the note on VREF settling).

The PMOS latch pair has 128 fins instead of 64. The input pair is unchanged, because the pad
already carries far more IP capacitance than planned. Neither change touches ``clk``, so
``sampler_clock_load`` is unchanged, and the pad still sees about 15 fF a sampler.

Results
-------

Over seeds 1 to 16 with ``sampler.characterise``, both samplers of each seed measured
together. Clock-to-q at 5 mV and the capacitances come from ``sampler_tb`` on the same
network.

=============================================  ==============  ==============  ==============
figure                                         tt              ss              ff
=============================================  ==============  ==============  ==============
nominal devices, even / odd (mV)               -0.59 / +0.98   -0.23 / +0.74   -0.67 / +1.90
offset sigma, pooled about each mean (mV)      2.57            2.74            2.54
mean offset, even / odd (mV)                   +0.52 / +1.59   +0.93 / +1.37   +0.01 / +2.13
\|mean\| plus 3 sigma of even less odd (mV)    12.8            12.5            13.4
aperture, rising / falling data (ps)           17.8 / 18.8     23.8 / 25.8     13.6 / 13.9
clock-to-q, 2 to 8 mV, ``sampler_tb`` (ps)     49.9            69.5            37.1
both samplers on the pad (fF)                  33.2            28.1            56.9
one sampler clock input (fF)                   5.21            4.56            6.18
=============================================  ==============  ==============  ==============

The pad figure is the charge of a 180 mV step against quiet cycles. The decisions flip in
the step window and not in the quiet one, so the change in kick charge is counted too, which
most likely explains the 56.9 fF at ff (the earlier bench gave 38 to 40 fF at the ff
crossings by the same method). No input device changed.

Before the fix the same figures were 16.4, 16.5 and 19.3 mV for the 3-sigma difference and
3.04, 3.49 and 3.11 mV for the sigma. The 3-sigma difference is still above the 8.5 mV of the
plan. The rest of it is the input pair (about 1.8 mV of sigma) and the leftover 1.2 mV, and
each halving of the input pair's share doubles its 16 fF on the pad.

The output network alone, before the latch pair was widened, gave -0.40 / +0.66 mV with
nominal devices at ss. The wider latch pair regenerates more slowly from a very small
input: the worst clock-to-q over the nominal ramp run at ss, which includes decisions within
microvolts of the threshold, went from 77 to 106 ps, while ``sampler_tb`` stays at 69.5 ps.

A nominal run at ff with the clock inverter's PMOS (``Nckp``) cut from 40 to 16 fins, which
starts each reset later, split the samplers by only 0.9 mV (+3.34 / +4.23 mV). It also moved
both thresholds up by about 3 mV on the rising ramp and set the apertures to 11.4 and
16.3 ps. A common shift on a rising ramp points to decision memory from a reset that ends
late, so that change was not taken.
