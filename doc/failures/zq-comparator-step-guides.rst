ZQ comparator: long steps fail outside the decisions too
========================================================

The comparator bench ran every seed at a 10 ps step limit over 42 ns, 4,328 time points
at tt, because a longer step ends in a time step too small at a latch decision. Most of
each 4 ns period is quiet, so the step limit was raised to 100 ps and a source that drives
nothing was added, whose breakpoints force short steps where the latch decides. ngspice
cuts the step to a tenth of the gap to the next breakpoint after each one.

=============================================  ==================================================
step limit and breakpoints                     result
=============================================  ==================================================
100 ps, every 25 ps for 275 ps after each      tt, five ramp cycles: seeds 1 and 2 stop 138 ps
rising edge                                    after the edge at 18 ns
100 ps, every 10 ps for 320 ps after each      tt, five cycles: seed 4 stops at 1.73 ns, before
rising edge                                    the first edge
20 ps, none                                    tt, five cycles: seed 1 stops 137 ps after the
                                               first edge
100 ps, every 10 ps for 320 ps after each      seeds 1 to 16 run at tt and ss, and their offsets
edge after the first period, every 25 ps       equal those of the 10 ps runs to 0.0006 mV
through it (kept)
100 ps, every 20 ps after each edge, every     tt: seed 15 stops at 0.14 ns
40 ps through the first period
100 ps, every 20 ps after each edge, every     seeds 1 to 16 run at tt and ss, but seed 15 at ss
25 ps through the first period                 reads 0.067 mV lower, a decision changed near the
                                               threshold
=============================================  ==================================================

The first period starts from the operating point, in which the hold latch may sit near its
balanced state, and a long step there fails as at a decision. The bench and the code check
run therefore keep corners every 25 ps until the first period (or the check run's settling
time) ends and every 10 ps through the 320 ps after each later rising edge. This takes a
seed at tt from 4,328 to 2,331 time points and from 25 to 14 CPU s, and the code check from
11,545 to 5,345 time points. A seed that fails still repeats once on the slower path
(sparse solver, operating point, 7 ps).
