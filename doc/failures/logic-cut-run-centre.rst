Training centred in a run cut by delay code 0
=============================================

Read training centred each sweep on the longest unbroken run of passing codes, and a run cut
by either end of the sweep counted at the length seen. The middle of a cut run is not the
middle of its eye. It lies half the cut part away, towards the end of the sweep that cuts
it. The first delay sweep also fixed the slip at the first read that passed, so when that
read opened a band cut by code 0, every later band at another slip failed.

At tt the eye at slip 0 begins below delay code 0 once VREF is trained. On the committed
model file ``dqslice/data/model_tt.json`` at the codes that ``normal_tt`` trains, the byte
passes from code 0 to about 61 and again from code 209 to 255 (a scan of the model's reads,
model figures). The trim windows run from code 0 to about 120, so every lone zero's run in
them starts at code 0, and the trim compares the later edges alone. This is behind the listed miss
of ``duty_tt``. In the read equaliser study six candidates at tt failed the bring-up's check
because the logic trained a part into a run from code 0 (0 to 55, 0 to 57 and 0 to 60) where
longer runs existed (``doc/ctle_study.rst``).

``pass_run`` now tells a bounded run, with a failing code seen at both ends, from a cut run,
which opens at the first code of the sweep or is still open at its last. The first code is
the first step after the tracker is cleared, so a trim sweep that starts at its window's
first code cuts there and not at code 0. A cut run counts half its length against a bounded
one, so a bounded run is taken unless it is shorter than half the longest cut run. A plain
preference for any bounded run was not kept. In a scan of the model's reads at tt over seeds
1 to 5, with the trained VREF codes and the trim window from code 0 to 118, one or two
passing codes just past the cut run's failing edge (for example codes 0 to 62, a fail, then
code 64) showed in the byte's run in 2 of 5 seeds at trim 0, and in at least one lone zero's
run in every seed at trim 8. Such a fragment would have been taken for the eye.

The first delay sweep now compares every read at its own guessed slip. Each run of the byte
carries the slip of the read that opened it, and at the end of the sweep the slip of the run
taken is fixed. A band cut by code 0 cannot lock out the next band at the next slip, and
when no bounded band exists the cut band is taken with its own slip.

On the model this fix leaves ``duty_tt`` where it was. The model's slip does not move with
the delay, so the band one UI later fails at every slip, and the band two UI later lies
outside the trim window. At VREF code 64 and trim 0 the first delay sweep passes from code 3
to 70, a bounded run, so training takes slip 0 there, and the eye moves below code 0 only at
the trained VREF. The trim sweeps then find no bounded run in their window, take the cut
runs, and the parts end 2.09 to 2.65 ps off at commit 75a1a95 as before. The logic bench
case ``early_eye_tt`` moves the eye 40 ps early, so that the first sweep passes from code 0
to about 34 and from about 181 to 248. Training takes the bounded band and centres the
delay at code 208 in a run from 174 to 242. With the model's fixed slip the bands at tt lie
about 210 codes apart and are 65 to 70 codes wide, so a cut band longer than a bounded one
cannot fit in the 256 codes, and the tests of ``rd_train`` on ideal bands show that choice
instead (``tests/test_logicbench.py``).

Later, the +3 sigma part at tt was found trained at delay code 29 in a run of 59 codes cut by
code 0, where a run of 66 codes cut by code 255 lay outside the trim window. Read training now
sweeps every delay code once more after the trim when the window reaches an end of the range,
and moves the delay to the longer run (``doc/attempts/training_checks_1.rst``, kept at
3050b88); on the tt model file that part trains to code 222.
