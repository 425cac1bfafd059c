Delay step larger at a 3 ps step limit
======================================

With the sweep's step limit raised from 2 to 3 ps, the largest delay step rose from
1.37 to 1.54 ps at tt (code 108) and from 1.84 to 1.99 ps at ss (code 254). The range moved
by 0.8 and 0.3 ps. The fine line's step at a given fine code should be the same behind every
coarse tap, but over the sixteen taps it scattered by 0.11 ps rms at tt (0.27 ps at most)
and 0.055 ps rms at ss. The largest of the 255 steps picks up that scatter. Crossings found
by a cubic fit through four points instead of a straight line gave 0.104 ps rms, so the
scatter is the integration error of each edge, which depends on where the time points fall
on it, and not the crossing search.

The 3 ps limit is kept, because it takes 27 % of the iterations off every run and both
corners stay within 0.2 ps of the 2 ps step and within 1 ps of the 2 ps range. You should
read the largest delay step as about 0.15 ps high. The trim step rose in the same way, from
0.68 to 0.74 ps at tt and from 0.77 to 0.80 ps at ss. A 4 ps limit moved the range by 2 ps
and is not used.

The drift after four preamble cycles at tt rose from 1.6 to 1.92 ps. A sweep of codes 240 to
255 at tt gave 1.73 ps with the earlier runs (2 ps, sixteen loads, twelve periods after the
preamble) and 1.98 ps with the present ones, and a run of code 255 alone gave 1.95 ps at
2 ps and 1.84 ps at 3 ps. The drift is the difference of two single edges, and it moves by
up to 0.3 ps either way with the step limit and the schedule, so the tt change is within
that scatter. At ss it came out 1.96 ps against 2.0 ps.
