Cost of CI
==========

CI (``bash .ci/run``) runs ``make test`` and ``signoff run`` on ``signoff/lane.toml``. It must
stay within 45 minutes of wall time on this 8-core machine and within 240 CPU minutes
(architecture, section "Budgets"). Each figure below is from ``/usr/bin/time`` over
``bash .ci/run`` in a fresh clone with an empty HOME. The phase times are as printed by
pytest and by the sign-off (its ``spec`` and ``faults`` lines). All runs since drift
tracking was added used the same circuits, benches and logic; the commits after faa3201
changed only documents and ``signoff/pending``.

=========  =========  ==========  =========  ==============  ============  ====================
commit     wall, min  CPU, min    exit       make test, min  benches, min  faults, min
=========  =========  ==========  =========  ==============  ============  ====================
faa3201    44.4       317.6       0          2.2             33.1          9.1
4d768ca    50.9       364.5       0          not recorded    36.7          12.0
90dfc8b    107.7      755.6       0          6.1             78.6          22.5
c15aa60    83.3       589.1       0          4.6             61.4          17.2
=========  =========  ==========  =========  ==============  ============  ====================

Every run ended SIGNOFF OPEN with 29 of 30 rows met (the pad eye at ss open) and all four
faults caught. The same work took 1.1 to 2.8 times as long as in the run of faa3201. For
the runs of 90dfc8b and c15aa60, a process listing was taken once during each run, and it
showed only CI's own processes. Nothing else was checked about the host's load, so the
cause of the spread is not known.

The 45 minutes were met only in the run of faa3201, by 0.6 minutes, and the 240 CPU minutes
in none of these runs. Both stay listed in ``signoff/pending`` (budget_ci_wall and
budget_ci_cpu). No attempt to shorten CI has been made since drift tracking was added. The
earlier attempts on CPU time are listed in the budget_ci_cpu row and in
``doc/cost_strobe.rst``. The strobe path's second cut and a shorter longest chain in the
blocks bench are where the wall time is to be met.
