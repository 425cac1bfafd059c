Cost of the block characterisation
==================================

At every corner the blocks bench characterises four blocks on transistors before it builds
the link model: the ZQ replica legs and comparator (``zq.sweep``), the samplers and the
read VREF DAC on the lane's pad network (``sampler.characterise``), the pulse responses of
the read and write paths (``pulses.extract``) and the driver and termination impedance at
the found codes (``impedance.measure``). Their circuits and the figures they hand to the
model are those of the CI rehearsal of d5c0c2b, and the runs below cost less CPU time for
the same figures. Every figure here is from the schematic (transistor runs in ngspice).

Where the time goes
-------------------

ngspice's ``rusage all`` after single runs at tt shows the same picture in every deck. The
matrix load, which is the BSIM-CMG evaluation of every device at every Newton iteration,
takes 85 to 90 % of the run, at about 14 us a device on this machine, and the time points
follow the step limit. The cost of a run is therefore its device count times its
iterations, and an iteration costs the same whether a device moves or not.

===================================  =========  ==============  ============  ==========  ==========
run at tt                            devices    step limit      time points   iterations  CPU s
===================================  =========  ==============  ============  ==========  ==========
sampler mismatch seed, each, before  554        4 ps            1,656         5,857       47 to 51
sampler mismatch seed, each, after   436        4 ps            1,495         5,278       32 to 37
sampler nominal run, before          812        2 ps            over 13.6 ns  not taken   318
sampler nominal run, after           694        2 ps            over 10.8 ns  not taken   202
ZQ comparator seed, each, before     144        10 ps           4,328         10,733      20 to 25
ZQ comparator seed, each, after      144        100 ps, guided  2,331         7,100       14
ZQ code check, before                144        10 ps           11,545        25,755      60
ZQ code check, after                 144        100 ps, guided  5,345         13,678      25
ZQ leg sweep (.dc), before           1,792      none            101 points    499         14
pulse run, both copies, before       772        1 ps            over 6.3 ns   not taken   about 220
pulse run, both copies, after        562        2 ps            3,627         11,308      113 to 123
===================================  =========  ==============  ============  ==========  ==========

Three quarters of a sampler seed's devices are static through the run: the VREF DAC (232)
and the driver with its termination on (186). The kit's devices are OSDI models, and ngspice
has no bypass for them, so a static device costs as much as a switching one.

Several seeds as instances of one transient would save nothing here. Each instance needs
its own pad network and VREF DAC, because the kickback of a sampler pair into its own pad
and VREF sets its offset, so the device count grows with the seeds. The time points are
shared, but so is the step limit. The per-run overhead that an instance would share is
small: a sampler seed spends 4 of its 5,857 iterations in its operating point, and ngspice
parses a deck in under 0.1 s. Each seed therefore keeps its own deck and its own
``.option seed``, so that seeds 1 to 16 draw exactly the values that CI drew before.

Changes
-------

Identical parallel legs run as one multiplied instance. The six pull-up and six pull-down
legs of ``lvstl_drv``, the six legs of each ``odt`` and the seven clock loads on each
sampler clock phase have the same nodes and carry no mismatch, so one instance of a copy of
the leaf with every element multiplied (``leg_pd_m6``, ``leg_pu_m6``,
``sampler_clock_load_m7``) carries the same currents and charges. ngspice does not pass
``m`` from an ``X`` line to the kit's transistors, so the multiplier is placed on each
element line of the copy (``impedance.merged_legs``, see the note on multipliers on
subcircuits). This takes a sampler seed from 554 to 436 devices and the pulse run from 772
to 562. The circuit files are unchanged, and the impedance deck gives the same ohms to
1e-6 with and without the merge.

============================  ===========================================================
block                         change
============================  ===========================================================
samplers and VREF             merged legs and clock loads. Each ramp stops 250 ps after its
                              last step instead of 780 ps. The vernier runs 20 cycles from
                              a first delay of +10 ps (about -8 ps as measured at tt)
                              instead of 32 cycles from -25 ps, and is repeated from a
                              shifted start if its flip falls outside. The start run
                              keeps its 20 ns.
ZQ comparator seeds           step limit 100 ps, with a source that drives nothing and
                              whose breakpoints every 10 ps through the 320 ps after each
                              rising clock edge, and every 25 ps through the first period,
                              keep the step short where the latch decides. One lead
                              period instead of two, and the fine DC sweep in 0.5 mV steps
                              instead of 0.2 mV.
ZQ code check                 the same step guides, two clock cycles a code instead of
                              three and 12 ns of settling instead of 16 ns
ZQ leg sweep                  51 points instead of 101. Interpolated between them, the
                              nodes of the tt tables move by at most 15 uV.
pulse run                     merged legs, and a 2 ps step limit instead of 1 ps. The
                              sampler load run keeps 1 ps.
impedance                     unchanged, 3 CPU s
============================  ===========================================================

Levers that were tried and not kept are in ``doc/failures``: a 10 ns start run for the
samplers (VREF left 0.18 mV low), an 8 ps step for the sampler seeds (offsets moved by up
to 0.24 mV), a shorter or steeper ZQ ramp (a seed that never flips, and every offset read
about 0.05 mV higher), and longer ZQ steps without guides in the first period (a time step
too small).

Seeds side by side
------------------

The sixteen sampler seeds and the sixteen ZQ comparator seeds run side by side, four at a
time (``sampler.SEED_WORKERS`` and ``zq.SEED_WORKERS``), and the offset lists stay in seed
order. Each sampler seed run has its own deck, ic file and data file, named after the run
(``seed5.sp``, ``seed5_ic.spice`` and ``seed5.dat``, or ``seed5_shift1`` and so on for a
shifted ramp), and each start run writes its own raw file (``start1.raw``). The start
points are settled one at a time under a lock, and the start of the first seed ramp is
settled before the seeds fan out. The name of a start run follows the order in which the
seeds ask for it, so ``start1`` can hold another level from one run to the next. Its log
line gives the pad level. A shifted ramp lies 8 mV from the next one at the pad, so each
level is settled once whatever the order.

The first ZQ seed runs alone with the coarse DC sweep and the noise run. The other fifteen
then run side by side, each with its fine sweep centred on the first seed's crossing,
where before each was centred on the crossing of the seed before it.

A seed that fails after its repeats fails the whole characterisation, and no seed is left
running when the error is raised.

The runs below were made at tt with pd code 57 through ``sampler.characterise`` and
``zq.sweep``, before at 7ba39a1 and after at b31b9e4. The seed phase runs from the end of
the nominal ramp (samplers) or of the leg sweep (ZQ) to the last seed's offset. Its CPU
time is the sum of the own CPU times of the runs in it, start runs and shifted ramps
included. The before runs went one seed at a time, samplers and ZQ side by side. The after
runs had three ngspice slots (``DQSLICE_SPICE_SLOTS=3``) for their four threads and ran
one after another. Other work shared the machine throughout (load average 4 to 5 on the
eight cores).

=======================  ========  ========  ========  ========
seed phase at tt         wall s    CPU s     wall s    CPU s
                         before    before    after     after
=======================  ========  ========  ========  ========
samplers, 16 seeds       274       273       99        251
ZQ comparator, 16 seeds  91        91        35        85
=======================  ========  ========  ========  ========

Every figure came out the same. The sampler offsets of all sixteen seeds agreed to the
last digit of a double, and with them the offset difference (8.771 mV at mean plus
3 sigma), the pooled sigma (5.221 mV) and the aperture (17.77 ps). The sampler seeds made
the same three start runs and the same five shifted ramps (seeds 1, 2, 6, 10 and 12), and
the offsets equal those that the CI run of e9352c2 printed at tt. The ZQ offsets agreed to the six
digits that the bench prints (1.16004 mV at mean plus 3 sigma, seed 1 +0.330 mV to
seed 16 -0.280 mV), and the codes stayed pd 57 and pu 48. These are schematic figures.

Nominal-only mode
-----------------

The lane bench trains a nominal part and needs no mismatch draws. If you pass
``seeds=()``, ``sampler.characterise`` runs the VREF table, the start run and the nominal ramp and
vernier only. Its ``offset_e_mv`` and ``offset_o_mv`` lists are empty, and
``offset_diff_3sigma_mv``, ``offset_sigma_mv`` and both mean offsets are 0. ``zq.sweep``
runs the comparator bench once with nominal devices (``mismatch=0``) for the comparison
level, sense and noise. Its ``cmp_offset_mv_3sigma`` is then 0, ``offsets_mv`` is empty and
``seeds`` is empty, which is the flag that the figure comes from no draws, and ``zq.figures``
prints ``zq_cmp_offset_seeds = 0``.

Runs
----

The runs below were made on this machine one block at a time, at most two ngspice runs side
by side, while other work shared the eight cores (load average 8 to 10). The same deck's
CPU time varied by 10 to 20 % between runs under that load (seed 3 of the samplers at tt:
51, 57 and 60 s). The "before" runs are of d0f85d8, whose four blocks differ from d5c0c2b
only in where they import their timing constants from, and the "after" runs are of
eff0b63, whose four blocks are those committed here (later commits change only comments
and this note). The sampler bench was not rerun before the change at ss, so
its ss figures are held to the rehearsal's. The codes are those of the logic's ZQ loop on
a model built from each run's ZQ tables (``logicbench.bringup`` with ``zq_only``), and the
read eye is ``read_pda_eye_mv`` of ``pulses.summary``.

=====================  =========  ========  =========  ========
CPU s                  tt before  tt after  ss before  ss after
=====================  =========  ========  =========  ========
samplers and VREF      1,178      883       not rerun  779
ZQ sweep and 16 seeds  388        268       392        252
pulse responses        228        113       267        111
impedance              2.7        3.1       3.5        3.2
sum                    1,797      1,267                1,145
=====================  =========  ========  =========  ========

==============================================  ===================  ===================  ===================  ===================
figure                                          tt before            tt after             ss before            ss after
==============================================  ===================  ===================  ===================  ===================
pull-up, pull-down, DQ termination (ohm)        40.13, 40.15, 40.15  40.13, 40.15, 40.15  39.97, 39.84, 39.84  39.97, 39.84, 39.84
ZQ codes pu / pd, logic on the model            48 / 57              48 / 57              110 / 100            110 / 100
ZQ comparator offset, mean + 3 sigma (mV)       1.160                1.160                1.109                1.109
largest change of a seed's ZQ offset (mV)                            0.0003                                    0.0006
sampler offset difference, mean + 3 sigma (mV)  13.68                13.78                12.9                 12.90
sampler offset sigma, pooled (mV)               2.50                 2.50                                      2.81
largest change of a seed's sampler offset (mV)                       0.06
sampler aperture (ps)                           19.32                19.33                25.7                 25.67
largest VREF step (mV)                          1.181                1.181                1.12                 1.122
read eye, peak distortion with crosstalk (mV)   55.16                54.86                52.35                52.06
write latency (ps)                              914.12               914.30               967.53               967.68
==============================================  ===================  ===================  ===================  ===================

Every figure stays within its tolerance: impedance within 0.2 ohm, the offsets of the same
draws within 0.3 mV, the eye within 0.5 mV and the write latency within 1 ps. The sampler
seeds keep their draws, and each seed's two offsets move by -0.05 mV (even) and +0.06 mV
(odd) at tt, the same for every seed, which comes from the shorter stretch of pad that each
ramp's line fit now sees. The 2 ps pulse run lowers the read eye by 0.30 mV at tt and 0.29
mV at ss.

The same code was also run once at ff, where no run was made before the change, so its
figures are held to the rehearsal's. The samplers took 995 CPU s, ZQ 311, the pulses 114
and the impedance 4. ZQ seed 12 failed in its transient operating point there and was
repeated on the slower path, as the note on the comparator time step describes for ff,
which cost 40 CPU s of the 311. The figures were 41.29, 40.72 and 40.72 ohm, codes 26 and
36 from the logic, a comparator offset of 1.138 mV, a sampler offset difference of 14.33
mV, an aperture of 16.2 ps, a largest VREF step of 1.240 mV and a read eye of 58.13 mV,
against 41.3, 40.7, 40.7 ohm, 26 and 36, 1.14, 14.2 mV, 16.2 ps and 1.24 mV in the
rehearsal.

With ``seeds=()`` at tt, ``sampler.characterise`` took 245 CPU s and ``zq.sweep`` 54
CPU s. In that mode the code check has no offset band, so a code whose node lies within
about 0.1 mV of the comparison level, such as pu 48 at tt (+0.07 mV), is reported against
the tables. The logic's ZQ loop decides on the model with the comparator's offset, so a code
that close to the level can move: on the nominal-only model of the lane bench at tt the loop
found pu 47 and pd 57, against 48 and 57 with the draws (a lane run at 75d2f00, 40.47 ohm
pull-up against 40.13 ohm).

What is left
------------

The block runs now take about 1,150 to 1,270 CPU s a corner, against the 420 s that the
targets add up to (samplers and VREF 200, pulses 130, ZQ 60, impedance 30). The pulse run and the
impedance meet theirs. The samplers spend about 580 CPU s on the sixteen mismatch seeds
and 200 on the nominal ramp and vernier, and every seed run carries the full pad network
and VREF DAC through about 1,500 time points at 4 ps, which none of the levers above removes
without moving the offsets. The ZQ seeds still cost about 10 CPU s each, a third of it the
operating points and DC sweep, which start with gmin stepping in every seed.

Runs shared by the two benches
------------------------------

For a time the blocks bench and the lane bench of a corner shared the runs they made alike
through a run cache. That broke the rule that benches share no results and write no cache,
and the cache was removed (``doc/failures/run-cache-between-benches.rst``). Every bench
makes its own runs, and the lane bench measures the strobe at a sparse set of codes again.

Attempts on the CPU budgets
---------------------------

The budgets are 15 CPU minutes for a block characterisation at a corner, 3 CPU s a
simulated bit for the lane transient and 240 CPU minutes for the whole of CI. Three
attempts are recorded, each checked against the figures before it:

1. Merged legs and clock loads, step limits and shorter runs (commit eff0b63, this note's
   first sections, and ``doc/cost_strobe.rst``): the samplers, ZQ, pulse and impedance
   runs from 1,797 to 1,267 CPU s at tt, and the strobe runs as ``doc/cost_strobe.rst``
   gives them.
2. A nominal-only characterisation in the lane bench and the mismatch draws side by side
   (CI rehearsal at ad4c5e0): lane characterisation 12.2 to 12.8 CPU minutes, blocks bench
   46 to 49, CI 46.3 minutes and 251.5 CPU minutes, and 47.5 and 273.7 at 0696633.
3. The runs that the two benches make alike made once through a run cache (since removed,
   see above), the strobe
   sweeps in parts side by side with their joining codes, the draws at niceness 10, the
   lane transient without the ZQ blocks and with merged legs (CI rehearsal at 3463995):

   =====================================================  =========  =========  =========
   CPU time (schematic runs, CI rehearsal at 3463995)     tt         ss         ff
   =====================================================  =========  =========  =========
   blocks bench, less the runs the lane bench made first  1,722 s    1,696 s    1,814 s
   lane bench's characterisation, with the shared runs    2,077 s    2,034 s    2,164 s
   both                                                   63 min     62 min     66 min
   lane transient, CPU s a simulated bit                  4.41       3.99       4.77
   =====================================================  =========  =========  =========

   CI took 43.6 minutes of wall time, which meets 45, and 273.1 CPU minutes. With the logic
   bench's clocks then moved into the simulator (280 against 463 CPU s for the bench), the
   rehearsal at b9cc2e4 gave the same figures and iteration counts, took 42.3 minutes and
   276.9 CPU minutes, and its blocks and lane characterisations cost 1,801, 1,781 and
   1,888 s and 2,285, 2,225 and 2,361 s: about 7 % more for the same runs. The rehearsal
   at f90b744 (the same runs at normal priority and without the joining codes) took 47.7
   minutes and 249.8 CPU minutes with other runs beside it, with the lane transient at
   3.83, 3.55 and 4.27 CPU s a bit: the same work moved by 10 to 15 % in CPU time between
   the two.

The block characterisation and the CPU total stay missed. Per corner, the strobe path's
nominal sweeps (about 1,500 CPU s in parts) and its seventeen mismatch runs (about 1,300)
are most of it, because each of the 256 codes needs a strobe period on about 800
transistors, and each transistor evaluation costs about 14 us whether it switches or not.

The third attempt's figures against the CI rehearsal of 0696633 (the same circuits; blocks
and lane benches at each corner, schematic except the margin, which is the model's):

==============================  ====================  ====================  ====================
figure, 0696633 / 3463995       tt                    ss                    ff
==============================  ====================  ====================  ====================
pull-up (ohm)                   40.13 / 40.13         39.97 / 39.97         41.29 / 41.29
largest delay step (ps)         1.566 / 1.567         1.903 / 1.903         1.383 / 1.279
delay range (ps)                299.97 / 299.95       416.18 / 416.17       228.31 / 228.30
trim step (ps)                  0.855 / 0.855         0.934 / 0.934         0.667 / 0.749
drift after the preamble (ps)   1.569 / 1.577         2.016 / 2.022         1.671 / 1.673
lane errors in 256 bits         0 / 0                 0 / 0                 0 / 0
pad eye (mV)                    69.40 / 69.36         66.25 / 66.25         75.91 / 75.56
pad eye width (UI)              0.6859 / 0.6858       0.6887 / 0.6887       0.6855 / 0.6855
energy (pJ a bit)               0.4897 / 0.4897       0.4300 / 0.4300       0.5939 / 0.5938
lane delay code and trim        31 +3 / 31 +4         109 +3 / 109 +3       109 +7 / 110 +6
model margin, worse part (mV)   6.23 / 6.43           4.88 / 4.84           9.71 / 9.53
==============================  ====================  ====================  ====================

Every figure is within the tolerances of the change (impedance 0.2 ohm, delay step 0.2 ps,
range 1 ps, lane errors equal, pad eye 1 mV and 0.01 UI). The trim step at ff moved by
0.08 ps, because each trim part is now taken against its own code 0, and the lane's codes
at tt and ff moved by one trim or delay code with the model, which moves the ff pad eye by
0.35 mV.

The last CI run, of f464b8c (a refactor of the ``.tran`` parsing in ``dqslice/spice.py``
after b9cc2e4), took 41.3 minutes of wall time and 270.6 CPU minutes and ended SIGNOFF
OPEN.

The run cache of the third attempt was then removed, because benches share no results
(``doc/failures/run-cache-between-benches.rst``), and the lane bench measures the strobe at
a sparse set of codes again. The CI run of 25f447e (which also has the retimer with a
divider for each strobe phase and the logic's trim arithmetic over three states) took 38.3
minutes of wall time and about 268 CPU minutes, read from the machine's CPU counters over
the run, and ended SIGNOFF OPEN with 608 tests passed:

=====================================================  =========  =========  =========
CPU time (schematic runs, CI run of 25f447e)           tt         ss         ff
=====================================================  =========  =========  =========
blocks bench's characterisation, with the draws        3,286 s    3,220 s    3,429 s
lane bench's characterisation, sparse strobe codes     814 s      793 s      845 s
lane transient, CPU s a simulated bit                  3.94       3.57       4.20
=====================================================  =========  =========  =========

Every blocks figure equals that of b9cc2e4 within 0.001 mV and 0.002 ps, except the
training time, which is 20 to 30 cycles (0.06 us) longer. The lane's figures are those of
0696633, with the lane's trim at tt and ff one code off those of b9cc2e4 (+3 and +7 against
+4 and +6) and its ff delay code 109 against 110, so the ff pad eye is 75.91 mV against
75.56. The lane bench's characterisation meets its 15 CPU minutes. The blocks bench's and
the CPU total stay missed after the three attempts above.

Another machine, and a slot a core
----------------------------------

The runs below were made on the machine of this note's last CI runs, which is not the one of
the runs above, and whose speed moves from hour to hour. The probe of the strobe path at tt
(806 transistors, 5,076 iterations) took 22 s of analysis in a blocks bench at 14:30 with
nothing else running, 23.3 CPU s alone an hour later, and 31.1 CPU s alone two hours after
that, against 61 s in ``doc/cost_strobe.rst``. The blocks bench at tt took 1,760 CPU s
against 3,286 s in the CI run of 25f447e (``signoff sim signoff/lane.toml blocks --corner
tt`` at 9344851, the same code, nothing else running), with that CI run's figures: delay
step 1.57 ps at code 254, range 299.9 ps, sampler offset difference 13.78 mV, strobe part
check -3.74 ps.

Runs that share the machine cost more. Copies of that probe deck, each on its own ngspice,
took 23.3 CPU s alone, 21.1 to 26.5 s four at once, 23.2 to 26.1 s eight at once and 25.5 to
28.4 s sixteen at once on the eight cores; two hours later 31.1 s alone, 24.7 to 31.1 s four
at once, 26.9 to 40.2 s six at once and 27.6 to 38.4 s eight at once. The sign-off starts
its benches side by side and each bench starts its own runs side by side, so CI held up to
about twenty ngspice runs on the eight cores. Every ngspice run of the project now takes one
of a fixed number of slots first (``spice.run_slot``): one a core, a lock on one of the files
in ``build/ngspice-slots``, held for the length of the run. A run at a niceness, which only
the mismatch draws need, looks for a free slot ten times less often, so the nominal runs
that a bench waits on mostly go first. The slots order the runs and share nothing between
them; ``DQSLICE_SPICE_SLOTS`` sets another count. With them, CI holds eight ngspice runs,
each at about 99 % of a core.

The delay sweep in one transient instead of four parts was tried again at tt (same tree, one
other bench running): it took 119,668 iterations against 136,765 for the four parts, but 560
s of analysis against 552 s, and the bench 1,838 CPU s against 1,760. Its figures were those
of the single sweep above (step 1.57 ps at 254, range 300.0 ps, worst duty -3.58 ps at 242),
so the four parts stay.

CPU time of the benches, schematic runs (single benches at tt with ``signoff sim``, at
9344851 for blocks and lane and at the tree of f5bef76 for the nominal wires form, with at
most one other bench running; and the CI run of f5bef76, which ran the wires bench in the
sign-off):

==========================================  ==========  ============================
bench                                       alone, tt   CI run of f5bef76, tt/ss/ff
==========================================  ==========  ============================
blocks bench's characterisation (s)         1,760       2,385 / 2,285 / 2,398
lane bench's characterisation (s)           457         650 / 611 / 673
lane transient (CPU s a simulated bit)      2.45        3.27 / 3.03 / 3.85
wires, nominal form, characterisation (s)   835         1,211 / 1,430 / 1,053
wires transient (CPU s a simulated bit)     2.61        3.12 / 2.77 / 3.07
==========================================  ==========  ============================

In CI each run took 35 to 50 % more CPU time than in the single runs: the sweep parts of the
blocks bench at tt took 193 to 214 s of analysis against 131 to 148 s, for the same
iterations. The single runs were made at another hour, so these runs do not tell how much of
that is the load and how much the machine's own speed. That CI
run took 49.9 minutes of wall time and 302.5 CPU minutes (read from the machine's CPU
counters over the run), with the three wires benches about 100 CPU minutes of it, so the
wires bench was taken out of the sign-off again (``doc/wires.rst``).

The CI run of 3866209, without the wires bench and with nothing else running, took 23.2
minutes of wall time and 156.8 CPU minutes, which meets both 45 and 240, and ended SIGNOFF
OPEN with 617 tests passed and the planted fault caught. Its figures are those of the CI run
of 25f447e (the same circuits, code and draws), and its CPU times:

=====================================================  =========  =========  =========
CPU time (schematic runs, CI run of 3866209)           tt         ss         ff
=====================================================  =========  =========  =========
blocks bench's characterisation, with the draws        1,931 s    1,785 s    1,969 s
lane bench's characterisation, sparse strobe codes     433 s      427 s      477 s
lane transient, CPU s a simulated bit                  2.50       2.31       2.67
=====================================================  =========  =========  =========

The lane transient and the lane bench's characterisation meet their budgets there, and the
blocks bench's characterisation stays missed at about twice its 15 CPU minutes. The same
benches cost 35 to 50 % more in the CI run of f5bef76 an hour earlier, so these budgets are
met on this machine at the speed it had in that run, not at every hour.

The CI run of f794a43 (the same benches, with a study on the model added beside them) took
24.6 minutes and 173.5 CPU minutes and ended SIGNOFF OPEN with 626 tests passed, with the
blocks bench's characterisation at 2,014, 1,926 and 2,100 CPU s, the lane bench's at 577,
545 and 602 CPU s and the lane transient at 2.69, 2.45 and 3.09 CPU s a simulated bit at
tt, ss and ff: about a tenth more than in the run of 3866209 for the same iterations.

The CI run of b538425 (the same benches) took 21.8 minutes and 144.3 CPU minutes and ended
SIGNOFF OPEN with 626 tests passed and the planted fault caught, with the blocks bench's
characterisation at 1,697, 1,675 and 1,754 CPU s (28.3, 27.9 and 29.2 minutes, still
missing 15), the lane bench's at 433, 422 and 441 CPU s and the lane transient at 2.31, 2.13
and 2.57 CPU s a simulated bit at tt, ss and ff.

How the CPU time is counted
---------------------------

Every ngspice run is reaped by ``os.wait4`` on its own process, so its CPU time holds no
other run, and ``spice.run`` returns it with the figures, failed attempts and repeats
included. Each characteriser sums its own runs. When the characterisation ends and no other
thread is left, the blocks bench prints ``blocks_cpu_s``, the CPU time of its process and
of every child it reaped, and beside it the sums of the own runs in each characteriser's
folder:

===============================  ===============================================
figure                           runs
===============================  ===============================================
``blocks_zq_cpu_s``              ZQ leg sweep, comparator seeds and code check
``blocks_strobe_cpu_s``          strobe probe, delay and trim sweeps, part runs
``blocks_sampler_cpu_s``         samplers and VREF DAC
``blocks_pulses_cpu_s``          sampler load and pulse responses
``blocks_impedance_cpu_s``       impedance at the found codes
``blocks_strobe_parts_cpu_s``    the two judged strobe parts at their trims
``blocks_spice_cpu_s``           every ngspice run of the bench
===============================  ===============================================

``blocks_cpu_s``                 less ``blocks_spice_cpu_s`` is the Python process and the logic bench's
simulator. Before 46956ac the characterisers took a run's time as the change of the
children's time across it, which in the blocks bench counted the runs that other steps
ended meanwhile (``doc/failures/run-cpu-across-windows.rst``). ``blocks_cpu_s`` and the
lane's ``cpu_s_per_bit`` were taken across windows in which only their own runs ended, so
the figures above stand.
