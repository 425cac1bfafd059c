VREF DAC: unequal kickback gives the sampler an offset
======================================================

Each evaluation of a sampler pushes charge into ``in`` and ``ref`` through the input
pair, mostly when the tail and the drains rise. The charge is nearly the same on both
inputs, but the pad holds it on about 200 fF behind its termination, while the first
DAC held ``ref`` on a plain 1 pF. At ff the kickback moved ``in`` by 16.6 mV and ``ref``
by 3.6 mV peak to peak, and the difference during the first 20 ps of evaluation acted as
a systematic offset of more than 5 mV. The sampler testbench got 14 of 52 decisions
wrong at ff, all at ±5 mV. The slow-ramp mismatch bench, whose ``ref`` had the same
plain 1 pF, gave a mean offset of -5.8 mV at tt with a sigma of 1.7 mV.

The DAC now keeps its 1 pF on an internal node and feeds ``vref`` through 50 ohm to a
local 200 fF. For the short kickback the samplers then see about the same impedance on
both inputs, so ``ref`` follows ``in`` (11.3 mV against 16.8 mV at ff) and every decision
at ff is right. The DC level and the settling of the DAC are unchanged, because 50 ohm
is small against the string.

The match is not complete. With its ``ref`` built like the new DAC output (1 pF, 50 ohm,
200 fF), the mismatch bench still gives a mean offset of -3.4 mV at tt (sigma 1.7 mV over
seeds 1 to 16). Read training moves VREF by that amount, but the two samplers of a pad
should see the same shift, so you should check the even and odd samplers together in the
lane.
