ZQ comparator: long steps fail outside the decisions too
========================================================

The comparator bench ran every seed at a 10 ps step limit over 42 ns, 4,328 time points
at tt, because a longer step ends in a time step too small at a latch decision. Most of
each 4 ns period is quiet, so the step limit was raised to 100 ps and a source that drives
nothing was added, whose breakpoints force short steps where the latch decides. ngspice
cuts the step to a tenth of the gap to the next breakpoint after each one.

====================================================  ===========================================
step limit and breakpoints                            result at tt, five ramp cycles
====================================================  ===========================================
100 ps, every 25 ps for 275 ps after each rising edge  seeds 1 and 2 stop 138 ps after the edge at
                                                      18 ns
100 ps, every 10 ps for 320 ps after each rising edge  seed 4 stops at 1.73 ns, before the first
                                                      edge
20 ps, none                                           seed 1 stops 137 ps after the first edge
100 ps, every 10 ps for 320 ps after each edge, and   seeds 1 to 16 run at tt; the offsets equal
every 25 ps through the first period                  the 10 ps runs' to 0.0002 mV
====================================================  ===========================================

The first period starts from the operating point, in which the hold latch may sit near its
balanced state, and a long step there fails as at a decision. The bench and the code check
run therefore keep corners every 25 ps until the first period (or the check run's settling
time) ends and every 10 ps through the 320 ps after each later rising edge. A seed that
fails still repeats once on the slower path (sparse solver, operating point, 7 ps).
