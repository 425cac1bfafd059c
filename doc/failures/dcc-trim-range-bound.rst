Duty trim short of the part at the sigma's upper bound
======================================================

The margin rows judge the strobe part at three times the 90 % upper confidence bound of the
odd-timing sigma, pooled over the sixteen mismatch draws at the five part codes (design review
item V5). The bound is the pooled sample sigma times 1.325, the factor for 15 degrees of
freedom. With the trim at 0, the schematic draws of the CI run of e9352c2 put the parts
at these distances from zero, worst over the part codes:

======  ========  ==============  ==============  ===================  ============
corner  pd code   positive trim   negative trim   trim range (7 fins)  largest step
======  ========  ==============  ==============  ===================  ============
tt      57        22.2 ps         14.0 ps         -18.6 to +19.8 ps    0.86 ps
ss      100       30.0 ps         23.8 ps         -24.2 to +24.8 ps    0.93 ps
ff      36        17.2 ps         9.5 ps          -14.7 to +15.8 ps    0.75 ps
======  ========  ==============  ==============  ===================  ============

Each side of the trim must cover its part with 2 ps to spare. The positive side fell short at
every corner and the negative side at ss. The trim ranges were swept at delay codes 242, 241
and 240 at tt, ss and ff.

Fix
---

The trim unit is set by the pull-down of each load driver (N1an and N2an), because both banks
act on the falling edge of their loaded node. Both pull-downs are now 5 fins instead of 7,
which raises the unit by about 1.4 times at every corner. Both stages stay alike, so code 0
still cancels. The sizing was aimed at about 10 % beyond the needed range plus its spare,
because the weaker drivers draw larger threshold offsets of their own, and these move the
parts as well.

The sizings tried, from the probe and trim sweep alone
(``python3 -m dqslice.strobe --corner C --pd-code P --trim-at D``, schematic):

=========  =======  ======  ==========  =================  ============  =========  =========
pull-down  commit   corner  delay code  trim range         largest step  monotonic  sweep CPU
=========  =======  ======  ==========  =================  ============  =========  =========
7 fins     e9352c2  tt      242         -18.6 to +19.8 ps  0.86 ps       not read   CI run
7 fins     e9352c2  ss      241         -24.2 to +24.8 ps  0.93 ps       not read   CI run
7 fins     e9352c2  ff      240         -14.7 to +15.8 ps  0.75 ps       not read   CI run
6 fins     98e4c66  ss      unknown     -28.8 to +29.2 ps  1.03 ps       unknown    unknown
5 fins     487f32d  tt      242         -26.5 to +28.0 ps  1.09 ps       yes        264 s
5 fins     487f32d  ss      241         -35.4 to +35.1 ps  1.31 ps       yes        249 s
5 fins     487f32d  ff      240         -21.3 to +22.1 ps  0.93 ps       yes        250 s
=========  =======  ======  ==========  =================  ============  =========  =========

The 6-fin sizing falls short of the 32.0 ps that ss needs on the positive side once the
spare is added. With 5 fins every side covers the parts of e9352c2 with at least 4.9 ps to
spare (ff, positive side). A 4-fin sizing was not run, because it would raise the step by
another quarter.

The draws on the 5-fin sizing itself were run at ss only. They put the low part at -30.7 ps
(delay code 241), 0.7 ps beyond the part of e9352c2, and the trim keeps 4.3 ps to spare
there (see "Range for the sigma's upper bound" in "Strobe duty cycle spread by mismatch").

At ss the mean step is 1.14 ps. The steps grow from about 1.0 ps near code 0 to 1.2 to
1.3 ps at both ends of the range, because a light load lets the loaded node's fall overlap
the input edge, so the first units move the edge less. The largest is 1.31 ps, from code -29
to -28. The two carries into the 16-cell load (codes -16 to -15 and 15 to 16) are the
smallest steps, 0.81 and 0.85 ps. A part trimmed at ss can keep up to about half the largest
step, 0.66 ps, against 0.47 ps with 7 fins. The code has 31 steps a side, so a range of
35 ps cannot have a mean step below 1.13 ps.

Delay, current and edges
------------------------

The corrector was probed on its own supply in the nominal strobe path at ss (pd code 100,
twelve settled periods at each point, 5 ps step limit), with the old and the new load
drivers. The bench is a scratch copy of the strobe probe and is not in the repository.
Delays are from ``fi`` to ``dcc_out`` at half of vdd, and the current is the corrector's mean
over four periods. The delays and currents at delay codes 0 and 255 agree within 0.4 ps and
1 uA, and the table gives code 0.

=====================================  =================  =================
figure                                 7 fins (7ba39a1)   5 fins (487f32d)
=====================================  =================  =================
delay at trim 0, rising and falling    56.5 and 56.5 ps   62.2 and 62.1 ps
rising delay at trim -31               84.0 ps            100.2 ps
falling delay at trim +31              82.8 ps            98.4 ps
current at trim 0                      110 uA             109 uA
current at trim -31 and +31            158 and 165 uA     156 and 166 uA
dcc_out high time at trim -31 and +31  98.6 and 149.5 ps  87.3 and 159.4 ps
dcc_out 20-80 % rise and fall, trim 0  15.6 and 9.5 ps    15.5 and 9.6 ps
dcc_out 20-80 % rise and fall, +31     17.7 and 10.6 ps   17.6 and 11.0 ps
=====================================  =================  =================

The corrector adds 5.7 ps more delay to the strobe path at trim 0. At every point ``dcc_out``
swings from -6 mV to between 0.671 and 0.677 V (vdd is 0.665 V), its shortest pulse is 85.6 ps (high, delay code
255, trim -31) and ``clk_e`` and ``clk_o`` toggle in every period, so ``dqs_buf`` still sees
full edges at both ends of the trim. The current hardly changes, because the switched loads
and the pull-ups are the same.
