ZQ time-out that ran on across a pause
======================================

After a ZQ stop, ``zq_loop`` restarts the whole calibration from the pd search, which
takes 432 cycles. The bring-up only held its ZQ timer during the pause and then let it run
on from where it stood. The running time of every interrupted calibration was therefore
charged to the one that followed, and a pause that began after cycle 2068 of the 2500-cycle
time-out left too little time for the restart. A good part then halted with
``zq_timeout``. The loop's own flags (``zq_no_crossing``, ``zq_confirm_miss`` and
``zq_pause_timeout``) and the bring-up's ``zq_timeout`` were cleared only by reset, so a
good calibration after a missing RZQ or a long pause still reported the old failure.

On the logic bench with the earlier ``bringup.sv`` and ``zq_loop.sv`` (``python3 -m
dqslice.logicbench --case zq_stop_late --case zq_rerun_rzq --case zq_rerun_pause``, tt and
ss model files), all three cases failed. ``zq_stop_late`` halted with ``zq_timeout`` after
its sixth pause, which began at running cycle 2450. ``zq_rerun_rzq`` reached mission with
``zq_timeout`` and ``zq_no_crossing`` still set, and ``zq_rerun_pause`` with
``zq_pause_timeout`` still set.

The bring-up now holds its ZQ timer at zero while the loop is paused, so the time-out
restarts with the calibration. A ZQ command clears ``zq_timeout``, and the loop clears its
three flags when it starts. Restarting the time-out alone would let a VDDQ that changes
again every few microseconds keep the sequencer in ``zq`` for ever, because no pause would
be long enough to reach the pause time-out. The pause time-out therefore counts every
paused cycle since the command, not each pause alone. The Icarus test
``test_pause_timeout_per_pause_never_ends_repeated_pauses`` runs a copy that counts each
pause alone and expects it never to leave ``zq``.
