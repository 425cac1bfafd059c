ZQ comparator: a shorter ramp misses the flip of one seed
=========================================================

To shorten each seed's transient the ramp ran over four cycles instead of eight at the same
span (0.26 mV either way at the far end of RZQ, about half of that at the input), after
one lead period instead of two. At tt seed 12 never flipped. Its comparator switches
0.064 mV above the preamp's DC crossing with the slow ramp, and the ramp's last decision
came 0.10 mV above it. The faster ramp also reads every threshold higher, because the
preamps' output lags their input: over seeds 1 to 16 at tt a ramp twice as steep (five
cycles at 0.35 mV) read the offsets 0.02 to 0.13 mV higher than the eight-cycle ramp, 0.05
mV on average. With five cycles at 0.35 mV, seed 12 at ss did not flip either.

Fix: the ramp keeps eight cycles at 0.26 mV, so it reads the same slope and range as
before, and only the leading period and the step limit (see the note on step guides) were
cut.
