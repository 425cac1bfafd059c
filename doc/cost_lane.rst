Cost of the lane transient
==========================

The lane transient (``python3 -m dqslice.lane``) sends one PRBS7 write burst from the
serialiser through the driver, pad and channel into the bench DRAM, and one read burst back
through the samplers, retimer and strobe path. With the default eight words each way it
simulates 256 bits in 40.75 ns. Its cost goes with the number of BSIM-CMG devices times the
number of Newton iterations, because ngspice evaluates every device on every iteration,
whether it switches or not. In the 2 ps short run at tt below, 86 % of the analysis time was
the matrix load.

The lane prints ``cpu_s_per_bit`` (the CPU time of its own ngspice process, with any
repeat at a finer step added, over the simulated bits) and three counts from the
``rusage all`` listing at the end of ``lane.log``: ``transient_timepoints``,
``transient_rejected`` and ``transient_iterations``. CPU time on this machine moves with
the load of the other runs, so compare decks by iterations and devices as well as by CPU
time.

Devices
-------

The deck holds 1,954 devices, counted from the expanded netlist (``listing e``). The
starting deck held 2,002. Most blocks switch in one burst only, but the static ones cost as
much for each iteration as the busy ones.

The retimer has since grown to 280 devices, with a divider for each strobe phase
(``doc/failures/retimer-divider-copy-half-cycle.rst``).

==================== ======= ===================================== ==========================
block                devices write burst                           read burst
==================== ======= ===================================== ==========================
dly_coarse           468     static, strobe idle                   switching
retimer              258     static, ``rd_en`` low                 switching
vref_dac             232     static                                static
lvstl_drv            186     switching                             static, terminating
ser4                 168     switching                             clocked, data 0
odt, two pads        168     static, off                           static, on
dcc                  118     static                                switching
zq_replica           111     static                                static
dly_fine             64      static                                switching
sampler, two         62      input only                            switching
sampler_clock_load   8       static                                switching
qclk_buf             32      switching                             switching
dqs_rx               32      static                                switching
zq_cmp and clock     33      clocked every 4 ns                    clocked every 4 ns
dqs_buf              18      static                                switching
==================== ======= ===================================== ==========================

The activity column follows from which inputs of the block move in each burst. It was not
measured device by device.

Timeline
--------

Time points fall evenly over the run (about 300 a nanosecond at 4 ps), so each phase costs
its own length. The phases at eight words are listed below.

============================================= ========
phase                                         length
============================================= ========
supply ramp and four lead nibbles             2.25 ns
write burst                                   16 ns
two tail nibbles, ``oe`` off                  1 ns
turnaround                                    1 ns
static preamble                               1 ns
four toggling preamble cycles                 1 ns
read burst                                    16 ns
four postamble cycles                         1 ns
gate hold to ``rd_en`` low                    1 ns
settling                                      0.5 ns
============================================= ========

Only the leading nibbles and the settling time are not needed by a measurement or by the read gate
timing. Cutting both to the minimum would save about 1.4 ns, or 3 %, so the timeline is
unchanged.

Deck settings
-------------

Three changes make the present deck. None of them changes a block.

The step limit (``Options.max_step``) is 4 ps. Longer limits were tried at 6 and 8 ps and
gave few fewer iterations, because more time points were rejected (see the failure note
"Lane transient too slow").

The bench drives the quarter-rate clocks ``ck_in0`` to ``ck_in3`` as tanh of a sine
(``Options.smooth_clocks``), with the same period, the same rising instants and the same
20 to 80 % time of 20 ps as the PWL clocks before. A PWL corner is a breakpoint, after which
ngspice restarts at a tenth of the step, and the four clocks held half the corners of the
deck. The clock is an ideal bench source in both forms and ends at ``qclk_buf``, whose
outputs regenerate the edges. In a separate run of ``qclk_buf`` alone at tt with a 4 ps
limit, ``ck0`` crossed mid-rail 0.39 ps later than with the PWL clock. The data, strobe,
aggressor and control sources keep their PWL corners, because without breakpoints the pad
eye at ss narrowed by 0.013 UI.

The fourteen other sampler clock inputs are one ``sampler_clock_load`` with ``copies=7`` on
each strobe phase. An ``m`` on the X line cannot be used, because ngspice drops it on the
BSIM-CMG devices (failure note "Subcircuit multiplier dropped on BSIM-CMG devices"). The six
legs of each bank in ``lvstl_drv`` and ``odt`` are still placed one by one. Placing them as
one leg with six copies would remove 140 devices, about 7 % of the deck, but needs a
``copies`` parameter in ``leg_pu`` and ``leg_pd``.

Runs
----

Every run below is from the schematic, with the codes given by ``--codes`` (tt
48,57,56,30,8, ss 110,100,54,110,2, ff 26,36,56,111,7) and without the blocks bench. Short
runs send two words each way (64 simulated bits). The starting deck is commit d0f85d8 with
``rusage all`` added to its control block. The 4 ps decks with the new clocks give the same
netlist as commit 4f7bb15, and the deck without source breakpoints is commit 68e98d4. Runs with ``--codes`` use the write arrival of tt (980 ps), so the
short runs at ss miss 4 write bits at the fixed point in both decks, and their write eye
height is compared instead of the margin.

===================== ====== ==== ====== ========== ======= ===== ===== ======== ===================
deck                  corner step points iterations CPU s a eye   eye   energy   write margin
                             (ps)                   bit     (mV)  (UI)  (pJ/bit) (mV, early/late UI)
===================== ====== ==== ====== ========== ======= ===== ===== ======== ===================
d0f85d8               tt     2    9,915  35,415     15.6    96.41 0.770 0.5329   27.2, 0.213/0.322
d0f85d8               tt     4    5,886  21,535     9.36    96.24 0.767 0.5337   26.9, 0.210/0.327
d0f85d8               tt     8    5,257  19,905     9.42    95.99 0.763 0.5343   25.7, 0.226/0.324
4f7bb15               tt     4    5,156  19,164     9.20    96.05 0.766 0.5340   27.6, 0.216/0.339
4f7bb15 at 6 ps       tt     6    4,637  18,390     8.66    95.94 0.762 0.5344   26.6, 0.222/0.342
4f7bb15 at 8 ps       tt     8    4,415  17,659     8.36    95.88 0.763 0.5346   25.4, 0.244/0.340
no source breakpoints tt     4    4,477  16,964     7.80    95.95 0.762 0.5340   27.7, 0.217/0.339
d0f85d8               ss     2    9,899  30,931     15.0    91.14 0.762 0.4674   write eye 89.8 mV
4f7bb15               ss     4    5,111  18,159     8.64    90.74 0.759 0.4681   write eye 90.6 mV
no source breakpoints ss     4    4,457  16,268     7.77    90.59 0.749 0.4682   write eye 90.6 mV
===================== ====== ==== ====== ========== ======= ===== ===== ======== ===================

Every short run above had no read error, and no write error at tt. Against the 2 ps deck
at the same corner, the present deck moves the pad eye by -0.36 and -0.40 mV and by -0.004
and -0.003 UI at tt and ss, and the energy by +0.20 and +0.15 %. At tt the write voltage
margin moves by +0.45 mV and the early and late margins by +0.004 and +0.017 UI. It needs
54 % and 59 % of the iterations at tt and ss, and 57 % to 59 % of the CPU time.

Full runs send eight words each way (256 simulated bits) and ran beside the runs of other
work on this machine, so their CPU times differ by up to a third for the same work (23.5 ms
an iteration in the 2 ps run at tt, 30.5 ms in the 4 ps run). The tt runs are the command
line with ``--codes``. The ss and ff runs call ``lane.run`` with the write arrival from the
model files of the corner (1030.0 and 943.0 ps), as the lane does when the blocks bench
runs first.

====== ======= ==== ====== ========== ======= ===== ===== ======== =================== ======
corner deck    step points iterations CPU s a eye   eye   energy   write margin        errors
               (ps)                   bit     (mV)  (UI)  (pJ/bit) (mV, early/late UI) (w/r)
====== ======= ==== ====== ========== ======= ===== ===== ======== =================== ======
tt     d0f85d8 2    24,391 93,344     8.56    69.85 0.684 0.4470   27.2, 0.213/0.322   0/0
tt     4f7bb15 4    12,640 49,897     5.95    68.64 0.686 0.4479   27.6, 0.216/0.339   0/0
ss     4f7bb15 4    12,536 45,356     5.45    66.00 0.690 0.4005   25.7, 0.346/0.322   0/0
ff     4f7bb15 4    12,960 59,462     6.25    74.20 0.685 0.5306   11.6, 0.315/0.366   0/0
====== ======= ==== ====== ========== ======= ===== ===== ======== =================== ======

At tt the full run needs 53 % of the iterations of the 2 ps deck, or 52 % of the device
evaluations. The energy moves by +0.20 %, the eye width by +0.002 UI and the write margins
by +0.45 mV and +0.004/+0.017 UI, but the eye height drops by 1.21 mV, more than the 0.36 mV
of the short run and more than the 1 mV allowed. The eye of the full run is set by its worst
pattern, which the two-word run does not hold. The ss and ff runs have no 2 ps run of the
old deck beside them. Against the CI rehearsal of d5c0c2b at the same codes (66.3 mV,
0.69 UI and 0.400 pJ at ss, 75.6 mV, 0.68 UI and 0.529 pJ at ff), they differ by -0.3 and
-1.4 mV, +0.000 and +0.005 UI and +0.1 and +0.3 %.

Scaled by the share of device evaluations in the tt full runs (52 %), the CI costs of 7.6,
6.3 and 10.0 CPU s a bit would come to about 4.0, 3.3 and 5.2 s at tt, ss and ff, above the
3 s wanted.

Step limit of 3 ps
------------------

Because the 4 ps limit took more than 1 mV off the full run's eye at tt, the lane runs at a
3 ps limit. The check below is a pair of full runs at tt on the same circuits and codes
(commit 996acd4, with the doubled strobe receiver and the 7-fin trim unit; codes 47, 57, 54,
31 and 3 from a lane bench run at tt; write arrival of tt), one at 2 ps and one at 3 ps,
side by side with other work. A lane bench run at 75d2f00 at 4 ps with the same codes is
given beside them.

==== ====== ========== ======= ===== ===== ======== =================== ======
step points iterations CPU s a eye   eye   energy   write margin        errors
(ps)                   bit     (mV)  (UI)  (pJ/bit) (mV, early/late UI) (w/r)
==== ====== ========== ======= ===== ===== ======== =================== ======
2    22,490 88,923     5.66    69.76 0.685 0.4894   27.4, 0.214/0.332   0/0
3    15,680 62,432     3.86    69.40 0.686 0.4897   27.3, 0.213/0.335   0/0
4    12,696 50,656     3.33    68.85 0.691 0.4900   24.2, 0.186/0.362   0/0
==== ====== ========== ======= ===== ===== ======== =================== ======

At 3 ps the eye moves by -0.36 mV and +0.001 UI, the energy by +0.05 % and the write margin
by -0.09 mV, within the tolerances, for 70 % of the iterations of the 2 ps deck. The 4 ps
run's write margins differ more because it took its write arrival from the model. The CPU
times a bit come from runs beside other work and are not those of CI, which the README
gives.

ZQ blocks left out, legs merged
-------------------------------

The lane transient no longer holds the ZQ replica and comparator. They sat on supplies of
their own (``vdd_zq``, ``vddq_zq``), outside the energy terms, and touched no net of the data
path, so they changed no figure of the lane and cost 144 devices and a 4 ns clock on every
iteration. The blocks bench still characterises them at every corner. The six identical legs
of each bank of the driver and of the two terminations now run as one leg with every
element multiplied (``impedance.merged_legs``, as in the sampler and pulse runs), which
removes 30 instances.

Two short runs (two words each way) at tt with ``--codes 48,57,56,30,8``, side by side on a
machine with a load of about 12 (commit cee78ec against the next commit):

============================== ============ ============
figure                         before       after
============================== ============ ============
time points, rejected          6,323, 11    6,258, 8
Newton iterations              23,044       22,521
CPU s a simulated bit          7.74         6.52
pad eye, height and width      96.308 mV,   96.317 mV,
                               0.7702 UI    0.7702 UI
write margin, early/late       27.98 mV,    27.98 mV,
                               0.2187/      0.2187/
                               0.3361 UI    0.3360 UI
energy                         0.59757 pJ   0.59757 pJ
errors, write and read         0, 0         0, 0
============================== ============ ============

Every figure moves by less than 0.01 mV, 0.0001 UI and 0.001 %, and the CPU time a bit
falls by 16 % (from the device count; the iterations fall by 2 %). Both are schematic
figures.

On the machine of the later CI runs
-----------------------------------

The same lane transient (15,504 time points and 60,787 iterations at tt) cost 2.50, 2.31
and 2.67 CPU s a simulated bit at tt, ss and ff in the CI run of 3866209, which meets the
3 CPU s of the budget at every corner, 3.27, 3.03 and 3.85 in the CI run of f5bef76 an
hour earlier on the same machine, 2.69, 2.45 and 3.09 in the CI run of f794a43 an hour
later, and 2.31, 2.13 and 2.57 in that of b538425 half an hour after that, with the same
iterations. Alone at tt it took 2.45. The CPU time of a run moves with
the machine's speed, so the budget is met at some hours and missed at ff at others
(``doc/cost_blocks.rst``, ``signoff/pending``). Schematic runs.
