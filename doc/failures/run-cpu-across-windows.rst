CPU time of a run counted the runs beside it
=============================================

Each characteriser took the CPU time of an ngspice run as the change of the process's
children's time (``resource.getrusage(RUSAGE_CHILDREN)`` or ``os.times``) across the run.
That change holds every child that the process reaped in the window, and the blocks bench
runs the strobe, the samplers and the pulses side by side in threads, while the strobe runs
its sweep parts, trim parts and mismatch draws side by side too. A run's figure therefore
held the runs that other threads ended while it ran. The design review found one sampler
seed at ss printed at 896 CPU s where most seeds took 11 to 12, and the strobe's and the
samplers' totals (1,847 and 1,785 CPU s) adding up to more than the bench's own 1,976, so
the logs could not say where the CPU time went.

The bench totals were not affected. ``blocks_cpu_s`` was the change across the whole
characterisation, in which only the bench's own runs ended, and the lane's
``cpu_s_per_bit`` was taken across the lane transient, which runs alone. The figures that
the CI runs printed for them stand.

Fix. ``spice.run_command`` starts ngspice and reaps it with ``os.wait4`` on its own pid,
whose rusage counts that process alone, and never calls ``Popen.wait``, which would reap it
and drop the rusage. ``spice.run`` returns the run's CPU time with its figures and log
(``Result.cpu_s``), with every failed attempt and repeat at a finer step added, and a run
that fails carries the same sum on its ``SpiceError``. Each characteriser sums its own runs
once. The blocks bench reads its process's own and reaped children's time once, at the end,
with no other thread left (``blocks_cpu_s``), and prints the sum of the own runs in each
characteriser's folder beside it (``blocks_zq_cpu_s``, ``blocks_strobe_cpu_s``,
``blocks_sampler_cpu_s``, ``blocks_pulses_cpu_s``, ``blocks_impedance_cpu_s``,
``blocks_strobe_parts_cpu_s`` and ``blocks_spice_cpu_s`` for them all). A test runs a
Python loop of a known count in one child while a child of half the count ends beside it
in another thread, and the first child's time must be twice the second's, not three times.
Another test fails any module that reads a CPU total in two places or through a helper
called twice.

The ZQ sweep and the sampler characterisation at tt were run side by side in one process at
46956ac, as the blocks bench runs its steps, with the old window recorded beside each run's
own time (schematic runs, two ngspice runs at a time):

=====================  ===========  =================
run                    own CPU s    window, as before
=====================  ===========  =================
sampler nominal        101.3        196.9
sampler start0         12.4         31.4
sampler vref_dc        11.5         15.2
ZQ comparator seed 1   10.6         22.1
ZQ comparator seed 3   8.7          21.1
all 39 runs            532.6        674.8
=====================  ===========  =================

No other run ended during the other 34, and they read the same both ways. The own times
add up to 532.6 s against 532.7 s of the process's reaped children at its end, and the two
sums (ZQ 118.3 s and samplers 414.3 s) to the same 532.6 s.
