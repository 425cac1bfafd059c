Strobe duty cycle spread by mismatch
====================================

The plan holds the duty-cycle error from the pads to clk_e within 1.5 ps over the mismatch
seeds. With every transistor of dqs_rx, the delay line and dqs_buf drawing its own
threshold offset, the worst seed at the worst code was 13.9 ps short at tt, 40.8 ps short at
ss and 10.0 ps short at ff. Runs with one block's offsets applied at a time showed that the
receiver's mirror carried most of it, because the input pair had no headroom at ss (see
"Receiver input pair out of saturation at ss"). With the receiver fixed, the worst seed at
ss is 14.8 ps long (seed 12, code 15, where the nominal error is +2.3 ps), and the seeds
spread 5.6 ps rms about the nominal.

What is left cannot be sized away at a sane cost. The 64-fin input pair alone gives about
4.5 ps at the worst seeds, because every millivolt of offset moves the rising and falling
pad crossings apart by about 0.5 ps at 3.8 mV/ps. A quarter of that would need sixteen times
the fins on each strobe pad. The tap gates, the mux tree and the buffer of dly_coarse add a
few picoseconds each (up to 12 ps together at code 192, seed 10), and doubling the mux tree
and the tap gate stacks took only about 1 ps off. The figure is carried into the model's time
budget as measured.

Duty-cycle corrector
--------------------

The fix is a duty-cycle corrector, ``dcc``, between dly_fine and dqs_buf, trimmed in read
training. It is placed ahead of the split into clk_e and clk_o, so it corrects the
receiver, the line at the trained code, dqs_buf's input stage and its own mismatch together.

The corrector is two NAND stages in series. Each NAND takes its input and a copy of it
delayed by two inverters, and the first of those inverters drives five binary-weighted
switched loads (1, 2, 4, 8 and 16 half-cells of the fine line). The first stage's output is
low while both inputs are high, so its low time is the input's high time less the delay of
the copy. The second stage's output is high while either input is low, so its high time is
that low time plus the delay of its own copy. The negative load bank sits in the first stage
and the positive bank in the second, and at code 0 both copies have the same fixed delay, so
they cancel. A code switches in abs(c) units of one bank and none of the other, so the high time
moves by one unit a code and does not turn back where the sign changes. Both banks act on the
falling edge of their loaded node, so the unit is the same each way.

The rising and the falling edge each pass one loaded inverter, one light inverter, one NAND
pull-down stack and one NAND pull-up, in a different order. At code 0 the corrector moves the
duty cycle by -0.6 ps at ss (from -4.5 ps at ``fi`` to -5.1 ps at ``dcc_out``). The load
drivers first had 8-fin pull-downs, which set the unit to about 0.7 ps at ss, and they have
16-fin pull-ups (see "Corrector's positive steps shrinking at ss"). The pull-downs were then
cut to 7 fins and are now 5 fins (see "Trim range for a three-sigma part" below). The corrector
has 118 transistors and adds 62 ps at ss to the strobe delay, which is now 367.0 ps at code 0
and 783.2 ps at code 255 (schematic, commit 487f32d).

The trim table comes from a sweep of all 63 codes on the nominal strobe path, in one
transient at the worst nominal duty code, with two strobe periods a code (see "Trim code
changed under a measured edge"). Schematic figures of the first sizing:

======  ==========  ============  ===================  ==========  ===========
corner  delay code  largest step  range                monotonic   sweep CPU
======  ==========  ============  ===================  ==========  ===========
ss      240         0.77 ps       -20.8 to +21.7 ps    yes         471 s
tt      240         0.62 ps       -16.1 to +17.2 ps    yes         429 s
ff      243         0.54 ps       -12.8 to +13.6 ps    yes         547 s
======  ==========  ============  ===================  ==========  ===========

The ss row is from ``python3 -m dqslice.strobe --corner ss --pd-code 100``. The tt and ff
rows are from the probe and the trim sweep alone (``--trim-at`` with the corner's own
termination code, 57 at tt and 36 at ff), at the delay code where the duty error was worst
before the corrector was added.

With the corrector in the path and its trim at 0, every transistor of the path including
the corrector draws its own offset in the mismatch runs. At ss the worst nominal duty error
is now at code 240 (-3.2 ps), and there seeds 1 to 16 give duty errors from -15.9 to
+8.5 ps and ``odd_ps`` from -16.6 to +8.4 ps, about nominal runs of -2.4 and -3.3 ps. The
seeds spread 6.5 ps rms about the nominal. The worst is seed 11, whose ``odd_ps`` is 13.3 ps
below the nominal one (``duty_dev_ps``) and whose duty error is -16.7 ps. The trim range
covers it at ss with about 4 ps to spare.

Seed 11 at code 240 was then run on transistors at three trim codes (``trimmed_duty``):

=====  ==================  =================  ==========
trim   odd_ps, predicted   odd_ps, measured   duty error
=====  ==================  =================  ==========
+23    -0.73 ps            -1.58 ps           -0.86 ps
+24    -0.05 ps            -0.95 ps           -0.24 ps
+25    +0.69 ps            -0.30 ps           +0.43 ps
=====  ==================  =================  ==========

The prediction adds the nominal trim table to the seed's ``odd_ps`` at trim 0. It misses by
about 0.9 ps, because the seed's own corrector steps (about 0.64 ps there) differ from the
nominal ones. At its best code, +25, the worst part is left with -0.30 ps in ``odd_ps`` and
+0.43 ps of duty error, inside the 1.5 ps budget. Training sets the trim from the part's own
eyes, so it is not bound by the table's miss, but the model's margin rows, which use the
nominal table for the worst part, carry it. The mismatch runs and the trimmed part have been
run at ss only.

Read training sets the trim after the strobe delay search, from each bit's two lone zeros,
one decided by clk_e and one by clk_o (doc/logic.rst). On the committed model files the
part with seed 11's spread is left within 0.1 ps at ss (logic bench, case ``duty_ss``).

The blocks bench then runs seed 11 on transistors at the delay and trim that the logic
trained on the model for that part. In the CI rehearsal at d5c0c2b at ss the logic chose
delay code 110 and trim +21, and the transistors left ``odd_ps`` at +4.5 ps
(``strobe_duty_trimmed_ps``). This is not a miss of the trim. The model gives the part seed
11's deviation at code 240 (-13.3 ps) at every delay code, but the seed's deviation depends
on the code, because the coarse line's mismatch moves with it. With the nominal trim table,
the +4.5 ps left at code 110 means that the seed deviates by about 4.4 ps less there. A
part trained on itself would take a smaller trim. For the model's part to be the part on
transistors, the worst seed needs its deviation at every delay code (a seeded delay sweep),
which has not been built. Until then the trimmed figure stays in ``signoff/pending``. The
error grows from tt to ss, so a part trained cold needs the periodic retraining that the
delay code gets.

Trim range for a three-sigma part
---------------------------------

The margin rows judge the strobe part at three sigma of each sign, as they judge the samplers'
offsets, so the trim must reach that part at every delay code and corner. A part's odd timing
at trim 0 is taken as the nominal ``odd_ps`` plus the mean and plus or minus three times the
sample sigma of the deviations of seeds 1 to 16. A part below zero needs the positive range
and a part above zero the negative one, and each must have 2 ps to spare. With the first
sizing, seeds 1 to 16 at ss and code 240 spread 6.2 ps rms about a mean 2.6 ps below the
nominal -3.3 ps (the design review's rerun). The low part then lies at -24.5 ps, beyond the
+21.7 ps of the trim.

You can run one block's offsets at a time with ``strobe.seed_odd(..., blocks=...)``. At ss
and code 240, on the first sizing (commit d0f85d8), the shares of the deviation from the
nominal were these:

==========  =========  ========  ===========
block       mean       sigma     CPU
==========  =========  ========  ===========
dqs_rx      -0.84 ps   4.60 ps   977 s
dly_coarse  -1.56 ps   3.81 ps   977 s
==========  =========  ========  ===========

The receiver and the coarse line carry about 36 of the 38 ps2. The fine line, the corrector
and dqs_buf were not run on their own. At ff and code 240 the whole path gave a nominal
-3.72 ps and a mean of -1.19 ps with 3.17 ps sigma (1032 CPU s), so its low part at -14.4 ps
also lay beyond the +13.6 ps of the trim at ff.

Inside the receiver, a bench of dqs_rx alone behind the same pads (``rx``'s duty cycle less
the pads', seeds 1 to 8, ss) split the receiver's spread into these parts: the mirror 3.05 ps,
the input pair 1.49 ps, the squaring and cross-coupled inverters 0.96 ps, and the tail,
enable, gate and output devices together 0.67 ps. The same bench gave 4.33 ps with every
device drawn (seeds 1 to 16), against 4.60 ps in the path.

Fix
~~~

Every device of dqs_rx is now twice its first size, except the two 1-fin devices that park
``oa`` and ``ob`` and the 1-fin static enables of the output gates. The current density, and
so every node voltage, is as before. With the pads static (operating point), one tail sits
at 0.546 V and its diode at 0.231 V at ss, and at 0.590 V and 0.250 V at ss_cold, which
leaves the input pair its headroom. With ``rd_en`` low ``clk`` sits at 22 uV.
The receiver alone then spreads 3.03 ps instead of 4.33 ps at ss, with the same nominal duty
cycle (+2.69 ps against +2.74 ps) and 2 ps less delay. A larger mirror (128 fins at the
doubled current) gave 3.09 ps and moved the nominal duty cycle by +2.3 ps, so it was not
taken, because the mirror's pole slows and its share does not fall with its offset.

The load drivers of the corrector have 7-fin pull-downs instead of 8, which raises the unit
by about a seventh at every corner. Both stages stay alike, so code 0 still cancels. With
6-fin pull-downs the trim at ss reached -28.8 to +29.2 ps, but its largest step was 1.03 ps
(commit 98e4c66), so it was not taken.

Runs after the fix
~~~~~~~~~~~~~~~~~~

Schematic figures at commit 9d8bd4f. The draws are ``strobe.seed_odd`` with every block drawn
and the trim at 0, the part columns are the nominal plus the mean less and plus three sample
sigmas (ddof 1), and the spare is what the range of the needed sign leaves over the farther
part. The trim ranges are those of the sweep at code 240 (the section "Timing" of "Blocks of
the transistor lane").

======  ==========  ========  ========  =======  =================  =================  ======  ==========
corner  delay code  nominal   mean      sigma    parts              trim range         spare   draws' CPU
======  ==========  ========  ========  =======  =================  =================  ======  ==========
tt      120         -2.25 ps  -1.19 ps  4.42 ps  -16.7 to +9.8 ps   -18.6 to +19.7 ps  3.0 ps  523 s
tt      240         -3.67 ps  -1.59 ps  3.63 ps  -16.1 to +5.6 ps   -18.6 to +19.7 ps  3.6 ps  792 s
ss      0           -0.02 ps  -0.50 ps  5.00 ps  -15.5 to +14.5 ps  -24.2 to +24.9 ps  9.4 ps  564 s
ss      120         -0.69 ps  -1.75 ps  6.53 ps  -22.0 to +17.2 ps  -24.2 to +24.9 ps  2.9 ps  536 s
ss      240         -2.98 ps  -2.34 ps  5.50 ps  -21.8 to +11.2 ps  -24.2 to +24.9 ps  3.1 ps  1085 s
ff      0           -2.13 ps  -0.25 ps  2.68 ps  -10.4 to +5.7 ps   -14.8 to +15.6 ps  5.2 ps  530 s
ff      240         -3.56 ps  -1.12 ps  2.66 ps  -12.7 to +3.3 ps   -14.8 to +15.6 ps  2.9 ps  898 s
======  ==========  ========  ========  =======  =================  =================  ======  ==========

Before the fix the low part at ss and code 240 lay at -24.5 ps against +21.7 ps, and at ff at
-14.4 ps against +13.6 ps. At ss the seeds' spread fell from 6.2 to 5.5 ps and at ff from 3.17
to 2.66 ps. The worst seed at ss is still seed 11 (-13.0 ps from the nominal against
-13.3 ps), because most of its deviation comes from the coarse line. The widest spread is at ss and code 120 (6.5 ps),
where the low part keeps 2.9 ps. The trim was swept at code 240 only, and its range is
taken to hold at the other codes, because the corrector sees the same fine line output at
every code. Codes and corners missing from the table were not run after the fix.

The strobe delay did not move beyond the receiver's 2 ps: a probe at code 0 and 255 gives
362.4 and 776.8 ps at ss (414.4 ps, 3.32 UI of range, as before), 263.5 and 561.7 ps at tt
(298.1 ps) and 202.5 and 429.3 ps at ff (226.8 ps). A probe of codes 0, 15, 16 and 255 gives
a step of 0.37 ps from code 15 to 16 at tt and 0.26 ps at ss (ss at commit 98e4c66, whose
delay line is the same), and a fine full scale of 1.05 coarse steps at tt and 1.06 at ss.
The delay line is unchanged, so the step over all 256 codes stands as measured before.

The doubled receiver draws 1.16 mA instead of 0.58 mA from vdd at tt while ``rd_en`` is high
(0.79 against 0.40 mA at ss), about 0.006 pJ a bit more for the lane. With ``rd_en`` low it
leaks 25 uA instead of 20 uA at tt (41 against 22 uA at ss). Each strobe pad sees 6.3 fF of
receiver input instead of 3.2 fF while it is high and 14.0 fF instead of 7.0 fF while it is
low (tt, 1 GHz), against the pad's 200 fF. The corrector's two load drivers lose one fin each.

Range for the sigma's upper bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margin rows now judge the part at three times the 90 % upper confidence bound of the
sigma, pooled over the five part codes (the pooled sample sigma times 1.325). The 7-fin trim
did not cover that part, so both load drivers now have 5-fin pull-downs. The sizings tried,
the trim at tt and ff, and the corrector's delay and current are in "Duty trim short of the
part at the sigma's upper bound".

A full strobe run at ss on the 5-fin sizing (commit 487f32d, schematic,
``python3 -m dqslice.strobe --corner ss --pd-code 100 --toggle-cycles 4``, 1277 CPU s, of which
465 s for the draws) gave these draws with the trim at 0. The parts are the sweep's nominal
``odd_ps`` plus the mean less and plus three times the bound.

==========  ========  ========  =======  =================
delay code  nominal   mean      sigma    parts
==========  ========  ========  =======  =================
0           -0.42 ps  -0.34 ps  4.98 ps  -25.3 to +23.8 ps
64          -1.40 ps  -1.35 ps  6.49 ps  -27.3 to +21.8 ps
128         -2.12 ps  -2.64 ps  5.40 ps  -29.3 to +19.8 ps
192         -2.81 ps  -2.02 ps  7.87 ps  -29.4 to +19.8 ps
241         -3.85 ps  -2.23 ps  5.75 ps  -30.7 to +18.5 ps
==========  ========  ========  =======  =================

The pooled sigma is 6.18 ps and its bound 8.19 ps. The same run's trim spans -35.5 to
+35.0 ps, monotonic, with a largest step of 1.31 ps (code -29 to -28). The low part at code
241 keeps 4.3 ps of the positive range, and the high part at code 0 keeps 11.7 ps of the
negative range, so the trim covers both parts at every part code with the 2 ps spare. The
worst seed is still seed 11 (-13.8 ps from the nominal at code 241). The delay line gave a
largest step of 1.94 ps (code 136) and a range of 416.2 ps (3.33 UI). The draws at tt and ff
were not run on the 5-fin sizing.
