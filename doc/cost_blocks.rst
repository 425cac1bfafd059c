Cost of the block characterisation
==================================

At every corner the blocks bench characterises four blocks on transistors before it builds
the link model: the ZQ replica legs and comparator (``zq.sweep``), the samplers and the
read VREF DAC on the lane's pad network (``sampler.characterise``), the pulse responses of
the read and write paths (``pulses.extract``) and the driver and termination impedance at
the found codes (``impedance.measure``). This note gives where their CPU time goes, what
was changed to cut it, and the runs that check the figures against the CI rehearsal of
d5c0c2b. Every figure here is from the schematic (transistor runs in ngspice).

Where the time goes
-------------------

ngspice's ``rusage all`` after single runs at tt shows the same picture in every deck. The
matrix load, which is the BSIM-CMG evaluation of every device at every Newton iteration,
takes 85 to 90 % of the run, at about 14 us a device on this machine, and the time points
follow the step limit. The cost of a run is therefore its device count times its
iterations, and an iteration costs the same whether a device moves or not.

============================  =========  ===========  ==========  ==========  ===========
run (tt, before)              devices    step limit   time points iterations  CPU s
============================  =========  ===========  ==========  ==========  ===========
sampler mismatch seed, each   554        4 ps         1,656       5,857       47 to 51
sampler nominal run           about 660  2 ps         13.6 ns     not taken   318
ZQ comparator seed, each      144        10 ps        4,328       10,733      20 to 25
ZQ code check                 144        10 ps        11,545      25,755      60
ZQ leg sweep (.dc)            1,792      none         101 points  499         14
pulse run, both copies        772        1 ps         6.3 ns      not taken   about 220
============================  =========  ===========  ==========  ==========  ===========

Two thirds of a sampler seed's devices are static through the run: the VREF DAC (232) and
the driver with its termination on (186). The kit's devices are OSDI models, and ngspice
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
                              shifted start if its flip falls outside.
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

Nominal-only mode
-----------------

The lane bench trains a nominal part and needs no mismatch draws. With ``seeds=()``,
``sampler.characterise`` runs the VREF table, the start run and the nominal ramp and
vernier only. Its ``offset_e_mv`` and ``offset_o_mv`` lists are empty, and
``offset_diff_3sigma_mv``, ``offset_sigma_mv`` and both mean offsets are 0. ``zq.sweep``
runs the comparator bench once with nominal devices (``mismatch=0``) for the comparison
level, sense and noise. Its ``cmp_offset_mv_3sigma`` is then 0, ``offsets_mv`` is empty and
``seeds`` is empty, which is the flag that the figure comes from no draws, and ``zq.figures``
prints ``zq_cmp_offset_seeds = 0``.

Runs
----

RESULTS_PLACEHOLDER
