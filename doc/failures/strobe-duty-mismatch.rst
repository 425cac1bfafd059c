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
they cancel. A code switches in |c| units of one bank and none of the other, so the high time
moves by one unit a code and does not turn back where the sign changes. Both banks act on the
falling edge of their loaded node, so the unit is the same each way.

The rising and the falling edge each pass one loaded inverter, one light inverter, one NAND
pull-down stack and one NAND pull-up, in a different order. At code 0 the corrector moves the
duty cycle by -0.6 ps at ss (from -4.5 ps at ``fi`` to -5.1 ps at ``dcc_out``). The load
drivers have 8-fin pull-downs, which set the unit to about 0.7 ps at ss, and 16-fin pull-ups
(see "Corrector's positive steps shrinking at ss"). The corrector has 118 transistors and
adds 55 ps at ss to the strobe delay, which is now 363 ps at code 0 and 778 ps at code 255.

The trim table comes from a sweep of all 63 codes on the nominal strobe path, in one
transient at the worst nominal duty code, with two strobe periods a code (see "Trim code
changed under a measured edge"). Schematic figures:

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
