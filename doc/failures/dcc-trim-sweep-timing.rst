Trim code changed under a measured edge
=======================================

The first trim bench, the corrector alone behind the fine line, held each trim code for two
strobe periods and changed the code 75 ps after the clock source's falling edge. At ss the
falling edge reaches the positive load bank later than that, so each change landed on the
measured period's falling edge and moved it by part of the next code's load. Steps
alternated between -4.9 and +5.9 ps at every carry of the code, while the negative half,
whose edge had already passed, stayed smooth.

The strobe path's trim sweep changes the code as the first period's rising edge reaches the
corrector, after the previous code's falling edge has left it, and measures the second
period. Its own check compares every crossing of the bank enables with the measured edges at
``fi`` and ``dcc_out`` (the rising edge for the negative bank, the falling edge for the
positive one) and stops the run when one falls inside them.

A sweep with one period a code, with each bank changed midway between the two edges it does
not control, passed that check but still gave a step of 1.6 ps and one of -0.36 ps at the
change from code 15 to 16 at ss, and smaller errors at the other carries. A load group needs
about one period after it is switched in before its node repeats the same edges, so the
sweep keeps two periods a code. It also subtracts the pads' duty error in each measured
period from ``odd_ps``, because the pads are still settling from idle in the first periods.
On the stand-in path of the tests that settling was 0.18 ps at the bottom code.
