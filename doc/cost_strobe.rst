Cost of the strobe characterisation
===================================

The strobe tables of a corner come from ``strobe.run`` in ``dqslice/strobe.py``. Every run
drives the strobe pair from the bench DRAM through the two channel copies into the
terminated pads, and ``dqs_buf`` drives the spine and the byte's sixteen sampler clock
inputs. The runs are made one after another on one core:

==========  ===========  ==============================================================
run         simulated    what it measures
==========  ===========  ==============================================================
probe       5.9 ns       delay at codes 255 and 0, which places the select changes below
sweep       79 ns        delay, duty and odd timing at all 256 codes, then the drift
                         after the lane's static preamble
trim sweep  35 ns        clk_e and clk_o at all 63 trim codes, at the worst duty code
part runs   17 x 4.9 ns  the nominal path and seeds 1 to 16 at the five part codes
==========  ===========  ==============================================================

With ``seeds=()`` the part runs are left out. The lane bench uses that to train a nominal
part.

Where the CPU time goes
-----------------------

Each bench holds 932 BSIM-CMG transistors as the circuits stand: 700 in the strobe path
(``dqs_rx`` 32, ``dly_coarse`` 468, ``dly_fine`` 64, ``dcc`` 118, ``dqs_buf`` 18), 64 in the
sixteen clock loads and 168 in the two terminations. ngspice evaluates every transistor at
every Newton iteration, and in a 3.95 ns window at tt and code 128 (2 ps step) 88 % of the
91 s went to the matrix load. That window took 1,977 time points and 6,743 iterations, so a
transistor evaluation costs about 14 µs. The solve itself took 1.5 s. The cost of a run
therefore goes with transistors times iterations, and the iterations with the simulated
time and the step limit.

The CPU times below were taken on the shared 8-core machine with seven jobs running, as in
CI. The same deck can take 30 % longer when the machine is busier, so the iteration counts,
which do not depend on the load, are given beside them.

``strobe.run`` sums the own CPU time of each ngspice run (``Result.cpu_s``), and its
``cpu_s`` is the probe, sweep, trim and part runs added once. Before 46956ac a run's time
was the change of the children's time across it, so the trim sweep's and the draws' times,
taken while both ran side by side, each held runs of the other, and in the blocks bench the
strobe's held runs of the samplers and pulses too
(``doc/failures/run-cpu-across-windows.rst``). Times of runs made one after another, as
in the table below, are not affected.

Changes
-------

Merged instances
    The eight clock loads of each phase are one instance of ``sampler_clock_load_x8``, and
    each termination is ``odt_merged``, in which the six identical legs are one instance of
    ``leg_pd_x6``. Both copies are generated from the cells of the run, with the factor on
    every element line, because ngspice does not pass an ``m`` on an X line to the OSDI
    transistors (see "Clock loads lighter with m on the instance"). A bench then holds 806
    transistors. In the window at tt and code 0 the figures were equal to the last printed
    digit and the iterations the same (4,775).

Step limit
    The sweep, the trim sweep and the part runs use a 3 ps step limit, and the probe 5 ps.
    At tt the windows at codes 0 and 255 gave:

    ==========  ==========  ==========  =============  ===========
    step limit  iterations  d(0)        d(255) - d(0)  odd at 255
    ==========  ==========  ==========  =============  ===========
    2 ps        4,775       263.63 ps   298.80 ps      -3.15 ps
    3 ps        3,488       264.39 ps   299.65 ps      -3.09 ps
    4 ps        3,019       265.39 ps   300.75 ps      -3.09 ps
    ==========  ==========  ==========  =============  ===========

    The 4 ps limit moves the range by 2 ps and is not used. At 3 ps the step of one fine
    code behind the sixteen coarse taps scatters by 0.11 ps rms at tt, so the largest delay
    step, which is the largest of 255 differences, comes out about 0.15 ps higher (see
    Results). Cubic
    interpolation of the crossings took off less than 0.01 ps of that scatter, so it comes
    from the integration, not from the crossing search. Looser tolerances (``reltol=0.002``,
    or ``abstol=1e-10`` with ``vntol=1e-5``) saved 1 to 3 % of the iterations and are not
    used.

Shorter runs
    The sweep toggles for ``toggle_cycles + 2`` periods after the preamble instead of
    twelve, because only the drift after ``toggle_cycles`` is used. The part runs keep one
    spare period after each coarse change instead of two. With seed 11 at tt the deviations
    at the five part codes moved by at most 0.05 ps against two spare periods.

Mismatch draws as instances of one transient were weighed and not used. A run with
sixteen bench copies costs sixteen times the transistors at about the same number of
iterations, so it saves only the start of each run, and its instances would draw a new set
of offsets. Each of seeds 1 to 16 is its own run with its own ``.option seed``, so that seed
N draws the offsets it drew in every earlier run. Each run checks that every transistor of
the path reports its own non-zero ``delvtrand`` and that no two seeds drew alike.

Part tables
-----------

The part runs measure each draw at codes 0, 64, 128, 192 and 240. Code 240, the first code
of the top coarse tap, stands for the worst nominal duty code, which was 240, 241 or 242 at
tt, ss and ff in every sweep recorded. The trim sweep is made at code 240 too. Because
neither waits for the delay sweep to find its worst duty code, the trim sweep and the part
runs start with the delay sweep, which takes the trim sweep off the strobe's longest chain
of runs (probe, delay sweep, trim sweep). Each part run starts from idle at code 0, holds it
for four periods and measures the last, then steps to each further code. ``part_odd_ps``
holds each seed's ``odd_ps`` less the nominal run's at each code, with the trim at 0.
``duty_error_ps_worst`` is the worst of the nominal sweep's duty error at its worst code
plus each seed's duty change at the part code nearest it.

``part_draw(tables, sign, delay_code)`` picks the seed with the largest ``sign`` x deviation
at the part code nearest ``delay_code`` and the factor that scales it to the draws' mean
there plus ``sign`` x 3 times the bound on their pooled sigma (``model.part_sigma_bound``,
see the margins note). ``scaled_draw`` runs that seed with every offset of the path
multiplied by the factor (the cells' ``mismatch`` parameter) at a delay and trim code, and
returns its ``duty_ps``, ``odd_ps`` and CPU time.

The blocks bench realises each judged part at the delay code that the logic trained for it
(``blocks.realised_part``). It runs the picked seed at its first factor beside the nominal
path, both at that code and trim 0, scales the factor by the model's deviation at that code
over the measured one (``strobe.rescaled``), and runs the seed again at that factor, at
trim 0 and at the trained trim. The part on transistors then has the model's deviation at
its own code rather than at the nearest part code. A draw that deviates the other way at that
code gives way to the next one of its side, up to three.

The factor scales every block of the path but the duty-cycle corrector, whose own drawn
offsets are kept (``unscaled`` of ``scaled_draw``). With the corrector scaled too, the -3 sigma
part at ss (seed 11, code 111, factor 2.73) kept -3.29 ps at its trained trim +25 where the
model left +0.80 ps, because the corrector's scaled offsets moved its trim steps off the
nominal table by about 4 ps over 25 codes. With the corrector's own draw it kept -2.35 ps.
The receiver and the coarse line carry about 36 of the 38 ps² of the spread (see the duty
note), so a part at 3 sigma gets there through them.

Runs on the model files of b121677 (schematic, the corrector's offsets kept as drawn):

======  ====  ====  ====  =====  =================  ==============  ==================  ============
corner  part  seed  code  trim   first factor, dev  factor, dev     model's deviation   left at trim
======  ====  ====  ====  =====  =================  ==============  ==================  ============
ss      +3    6     97    -20    3.088, +24.99 ps   2.788, +22.59   +22.56 ps           -0.01 ps
ss      -3    11    111   +25    2.709, -21.97 ps   3.314, -26.70   -26.87 ps           -2.35 ps
tt      +3    6     29    -12    2.260, +13.96 ps   2.567, +15.69   +15.85 ps           +4.71 ps
======  ====  ====  ====  =====  =================  ==============  ==================  ============

At tt the model itself leaves +3.96 ps at the trained trim, because the logic trains that
part's delay in a run cut by code 0 (logic case ``duty_tt``).

Results
-------

All figures are from the schematic (transistor runs). The runs behind the "now" columns are
``python3 -m dqslice.strobe --corner ss --pd-code 100 --toggle-cycles 4`` at 73d6708, and at
tt the probe, sweep and trim sweep of the same command at 2c06374 (the same code for those
runs) with the part runs made by the functions of 73d6708 on that probe. The scaled draws at
both corners were made the same way. The d5c0c2b columns are the CI rehearsal at d5c0c2b.
The ff corner has not been run with these changes.

=======================================  ========  ==============  ========  ==============  =========
figure                                   tt        tt now          ss        ss now          tolerance
                                         d5c0c2b                   d5c0c2b
=======================================  ========  ==============  ========  ==============  =========
largest delay step                       1.37 ps   1.54 ps         1.84 ps   1.99 ps         0.2 ps
delay range                              299 ps    299.8 ps        416 ps    416.3 ps        1 ps
worst nominal duty code                  240       240             240       242
worst seed's duty error, trim at 0       -11.9 ps  -11.94 ps (11)  -16.7 ps  -16.71 ps (11)  0.3 ps
worst seed's odd timing less nominal     -8.1 ps   -8.15 ps (11)   -13.3 ps  -13.43 ps (11)  0.3 ps
drift after four preamble cycles         1.6 ps    1.92 ps         2.0 ps    1.96 ps
trim step                                0.68 ps   0.74 ps         0.77 ps   0.80 ps
trim range, each way                     16.1 ps   -16.1, +17.3    20.8 ps   -20.8, +21.7
=======================================  ========  ==============  ========  ==============  =========

The delay step, the trim step and the tt drift moved up with the 3 ps step limit (see "Delay
step larger at a 3 ps step limit"). The worst duty code at ss moved from 240 to 242, where
the nominal duty error is within 0.03 ps of code 240's.

The seeds keep their draws. When seeds 6 and 11 are run the old way at d0f85d8 (2 ps,
sixteen loads, code 240 alone, four periods from idle), they deviate at tt by +8.18 and
-8.07 ps, against +8.21 and -8.15 ps in the part runs. The odd timing row keeps its
definition, the seed of largest ``|odd_ps|``, which is seed 11 although seed 6 deviates by
slightly more the other way. Over the sixteen draws the sample sigma of the deviation is
4.4, 4.9, 3.7, 5.7 and 4.2 ps at codes 0, 64, 128, 192 and 240 at tt, and 6.2, 7.3, 5.4,
8.5 and 6.2 ps at codes 0, 64, 128, 192 and 242 at ss.

The scaled draws at the worst duty code and trim 0 land within 0.2 ps of the 3-sigma
target that ``part_draw`` scales them to:

======  ====  ====  =====  ==========  ==============  =======
corner  sign  seed  scale  target      on transistors  CPU
======  ====  ====  =====  ==========  ==============  =======
tt      +1    6     1.309  +10.74 ps   +10.80 ps       42 s
tt      -1    11    1.758  -14.33 ps   -14.49 ps       43 s
ss      +1    6     1.374  +15.99 ps   +16.10 ps       45 s
ss      -1    11    1.583  -21.25 ps   -21.32 ps       43 s
======  ====  ====  =====  ==========  ==============  =======

CPU time
--------

=========================  =================  =================
run                        tt                 ss
=========================  =================  =================
probe (5 ps)               61 s (5,057)       62 s (4,897)
sweep                      1,456 s (119,292)  1,438 s (116,953)
trim sweep                 668 s (53,594)     635 s (51,905)
part runs, 17              1,266 s            1,314 s
``run`` in all             3,451 s            3,449 s
``run`` with ``seeds=()``  2,185 s            2,136 s
two scaled draws           85 s               88 s
=========================  =================  =================

Newton iterations are in parentheses. A part run of five codes takes about 6,100
iterations on 806 transistors, against 4,363 on 932 for a seed run of one code the old way,
so the five part codes cost about 1.2 times the old single code (63 s for such a seed run at
tt on the same machine). The CI rehearsal at d5c0c2b took about 3,600 s a corner for the
old set of runs.

The budget of 420 s a corner is not met, by a factor of about eight. The sweep alone takes
about 1,450 s, because every one of the 256 codes needs a strobe period on transistors
(64 ns at least) and a nanosecond of a bench costs about 18 s here. None of the levers above
comes near a factor of eight. To reach the budget, fewer runs on transistors are needed,
for example the 256-code sweep and the mismatch draws at one corner only, or a budget that
holds the strobe runs.

Sweeps side by side
-------------------

Up to 3050b88 the nominal sweep of all 256 codes ran as four transients of 64 neighbouring
codes, and the trim sweep as two, side by side on their own threads (``SWEEP_CHUNKS``,
``TRIM_CHUNKS``; two and one since, see the next section). Each transient starts from idle and settles eight periods at its first
code as the single sweep did at code 0, and the last sweep part ends with the drift after
the static preamble. Each sweep part but the first also runs the code before its own, and
each but the last the code after them, and those joining codes are kept only from their own
part, so that every kept code has the code changes of one transient on both sides. The two
trim parts are -31 to 0 and 0 to 31, each primed at the top code as ``trim_plan`` says, and
each code's shift is taken against code 0 of its own part. The parts simulate about 90 ns
against 79 ns for the sweep and about 40 ns against 35 ns for the trim (a tenth to a sixth
more CPU time), and take about a quarter and a half of the wall time. The mismatch draws
now run beside the trim sweep, since they need only the sweep's worst duty code.

Two parts and one trim transient
--------------------------------

To bring CI nearer its 240 CPU minutes, the delay sweep now runs in two parts of about 128
codes (``SWEEP_CHUNKS = 2``) and the trim sweep in one transient (``TRIM_CHUNKS = 1``), which
runs beside the two parts in about their wall time. On the tree of 3050b88 at tt (pd code
57, ``strobe.probe`` and ``strobe.sweep`` alone, beside other runs on this machine) the sweep
took 493 CPU s in two parts (256 s of wall time) against 548 CPU s in four (151 s). The
largest step was 1.537 ps at code 139 in both, the range 299.88 against 299.87 ps and the
worst nominal duty -3.72 against -3.70 ps at code 242; the delays differ by at most 0.17 ps
(code 195, 0.04 ps rms), the odd timing and duty by at most 0.24 ps (code 64, at a join of
the four parts, 0.05 ps rms), and the drift after four preamble cycles by 0.004 ps. A
blocks bench at ss on that tree with both changes (schematic, with eight other runs beside
it) gave a largest step of 1.94 ps at code 136, a range of 416.2 ps, a trim step of 1.31 ps and
a trim range of -35.5 to +35.1 ps, and kept a margin of 29.5 mV and 0.174 UI, against a
trim step of 1.31 ps, a trim range of about 35.4 ps each way and 29.5 mV and 0.175 UI in the
CI run of 0f92d22.

The lane bench's sparse sweep measures both ends of each coarse tap, so half of its code
changes step the fine code alone from 0 to 15 within a tap. Such a step now takes one period,
as a fine step of one code does, where it took three (``sweep_slots``). On the same tree its
sparse sweep took 158 against 223 CPU s at tt and 155 against 216 at ss. Against the full
sweeps of the blocks benches at the same corners its 32 delays differ by at most 0.22 ps at
tt and 0.14 ps at ss (0.26 and 0.15 ps with three periods) and its odd timing by at most
0.22 and 0.29 ps (0.21 and 0.30 ps).

For a time both benches ran the same nominal sweep and trim sweep and shared them through a
run cache. The cache was removed, because benches share no results, and the lane bench
measures a sparse set of codes again (``doc/failures/run-cache-between-benches.rst``).

Checks: ``python3 -m dqslice.strobe --corner C --pd-code P --toggle-cycles 4 --nominal``
with the cache then in place switched off, against the single sweeps of the blocks bench in the CI rehearsal of
0696633 (same circuits). "Parts" is the first form (commit 3c624e8: no joining codes, the trim
parts -31 to 0 and 1 to 31 merged against one code 0), "joined" the present one (commit
4845926 for the sweep, and the trim sweep alone with ``strobe.trim_sweep(..., chunks=2)`` at
0c1714f). Schematic figures:

==================================  ===============  ===============  ===============
figure at tt                        one sweep        parts            joined
==================================  ===============  ===============  ===============
largest delay step                  1.57 ps at 254   1.567 ps at 254  1.567 ps at 254
delay range                         300.0 ps         299.9 ps         299.9 ps
worst nominal duty                  -3.58 ps at 242  -3.56 ps at 242  -3.56 ps at 242
drift after four preamble cycles    1.569 ps         1.578 ps         1.577 ps
trim step                           0.855 ps at 29   0.855 ps at 29   0.855 ps at 29
delay table, largest difference                      0.31 ps (191),   0.25 ps (128),
                                                     0.07 ps rms      0.06 ps rms
odd timing table                                     0.38 ps (128),   0.30 ps (128),
                                                     0.08 ps rms      0.06 ps rms
trim tables, largest difference                      0.25 ps,         0.20 ps,
                                                     0.21 ps rms      0.14 ps rms
==================================  ===============  ===============  ===============

At ss the parts gave a largest step of 1.92 ps at code 126 against 1.90 ps at 188, a range
of 416.2 ps against 416.2, the worst duty at code 241 (-2.93 against -2.96 ps), a drift of
2.02 against 2.02 ps and a trim step of 0.934 against 0.934 ps (range -24.2 to +25.0 ps).

Without the joining codes, the last codes of a part read up to 0.3 ps high, because no
code change followed them, and the first codes of the next part up to 0.3 ps low. With
them the last codes agree to 0.02 ps, and the first codes after a join still read 0.10 to
0.25 ps low for a few codes: the strobe path settles from idle with a tail that eight
periods do not end (the drift after the static preamble shows the same tail). In the trim
sweep each part is taken against its own code 0, because one reading of code 0 scatters by
0.1 to 0.2 ps in the 3 ps integration and moved every shift of the other part with it.

The trim sweep in four transients (-31 to -16, -15 to 0, 1 to 15 and 16 to 31, each with
code 0 added) was tried against the two at tt, with the probe and ``strobe.trim_sweep`` at
pd code 57 and delay code 242 on the tree of 7ba39a1, ``chunks=2`` and ``chunks=4``. The
trim step was 0.855 ps at code 29 in both forms, the range -18.63 to +19.80 ps against
-18.63 to +19.81 ps, and both were monotonic. ``dcc_even_ps`` moved by at most 0.084 ps
(code 16), but ``dcc_odd_ps`` moved by 0.25 ps at code 14, 0.15 ps at 15 and 0.22 ps at
-16, the codes at the new joins, and by at most 0.04 ps elsewhere. That is more than the
0.1 to 0.2 ps by which one reading scatters in the integration, so the trim sweep stays in
two transients (``TRIM_CHUNKS``). The two transients took 143 and 146 CPU s (289 s), and the
four 81, 80, 73 and 73 CPU s (307 s), so four would take about half the wall time for 6 %
more CPU time. Joining codes at the trim joins, as in the delay sweep, were not tried.
These are schematic figures.

Part runs at a longer step
--------------------------

The part tables hold each draw's odd timing less the nominal run's at the same code, so an
error of the integration common to all runs would cancel. The seventeen part runs at tt
were made again at 3 ps and at 5 ps (``strobe.part_runs`` on the header, cells and codes
of the blocks bench of the CI run of f794a43, pd code 57, codes 0, 64, 128, 192 and 242; an
experiment, not a product change). At 5 ps a run took 5,148 iterations against 6,092 and the
seventeen took 350 CPU s against 424, but the deviations moved by up to 1.25 ps (0.46 ps
rms) and the mean at code 64 by 0.43 ps, against the 0.3 ps that a change may move an offset
of the same draws. So the errors do not cancel, and the part runs keep 3 ps. Schematic runs.
