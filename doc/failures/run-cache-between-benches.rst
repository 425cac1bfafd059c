Benches shared runs through a run cache
=======================================

To cut CI's CPU time, the blocks bench and the lane bench of a corner made the runs they
had alike once, through a run cache in ``build/run-cache``: the nominal strobe sweeps, the
samplers' nominal runs, the ZQ legs and check, and the pulses where the codes agreed. Each
run was keyed by everything that ngspice read, and whichever bench asked first made it.
The lane bench also measured the strobe at every code instead of a sparse set, so that its
sweeps were those of the blocks bench.

That broke a rule of the project's benches: they share no results and write no cache. Each
bench's figures must come from simulations that it ran itself, in its own folder, so that a
bench stands on its own in the sign-off and in a planted fault's copy of the project.

Fix. The cache is gone (``spice.run`` has no ``cache`` argument, and the tests no longer
set a cache folder). Each bench makes every run it uses. The lane bench's nominal-only
characterisation measures the strobe at both ends of every coarse tap and every fourth trim
code again, filled in linearly, which is enough to train its nominal part (``strobe.run``
with ``sparse``), and it prints no delay or trim step from it. The blocks bench measures
every code and every trim code, as before.

The CI rehearsal before the cache (ad4c5e0, with the sparse lane characterisation) took
46.3 minutes and 251.5 CPU minutes, and the runs with it 41.3 to 43.6 minutes and 270.6 to
276.9 CPU minutes. The first CI run without it (25f447e) took 38.3 minutes and about 268
CPU minutes: the blocks bench's characterisation rose to 54 to 57 CPU minutes a corner, and
the lane bench's fell to 13 to 14, because its sparse strobe sweep is cheaper than its
share of the full one was. Every blocks figure stayed the same (``doc/cost_blocks.rst``).
