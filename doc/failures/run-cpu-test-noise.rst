Run CPU test failed on the noise of the machine's CPU time
==========================================================

The first CI run of the own-CPU accounting (commit aefe97d) failed one test in
``tests/test_spice.py``. The test burned a count of loop passes in a child, once alone as
a unit and twice beside each other, and asked the longer child's CPU time to be twice the
unit within 25 %. It read 1.07 s against a unit of 0.33 s.

The cause is the machine, not the accounting. The same loop of four million passes, run
eight times one after another on an idle machine, took 0.33 to 0.64 CPU s, and sixteen
million passes 1.16 to 2.17 CPU s, so a loop count gives no known answer within a factor of
2.

Each child now prints its own RUSAGE_SELF count as its last act, and the run's figure from
``os.wait4`` must lie between that count and the count plus 0.05 s for the interpreter's
exit. A second child ends inside the first one's window, so the old difference of the
children's totals would have read both. Eighteen runs, nine of them beside eight busy
processes, passed.
