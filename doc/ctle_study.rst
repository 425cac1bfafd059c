Read equaliser candidates on the model
======================================

Before the read equaliser (the architecture's section "Read front end") is designed as a
circuit, candidate transfers are judged on the link model, at the point that the logic
trains to, as the review of the read front end asks (U4). Every figure here comes from the
model, with the committed model files of ``make model-data`` (``dqslice/data``), and none
from a circuit.

Method
------

``python3 -m dqslice.ctle_study`` (``dqslice/ctle_study.py``) takes each corner's model file
and puts a candidate transfer between the DQ pad and the samplers,

    H(f) = G (1 + j f/fz) / ((1 + j f/fp1) (1 + j f/fp2)),  fp2 = 16 GHz.

Voltages stay referred to the pad, as the model will refer them once the equaliser's DC
gain is measured on transistors: the read pulses at the pad (the victim and both
aggressors) are multiplied by H/G, whose DC gain is one, the samplers' measured offsets are
divided by G, and the receiver noise is set to the plan's cap of 1 mV rms at the pad for the
equaliser and the samplers together. Left out: the equaliser's own offset (common to both
samplers, trained out by the per-bit VREF), the samplers' kick that is left after their
isolation, compression, and the change of the pulses when the samplers' 33 fF leave the pad.

For each candidate the logic's bring-up (``logicbench.bringup``, the Icarus simulation of
the logic on the model) trains the two judged strobe parts, 3 sigma of the draws to each
side, and the margins are those of the worse part at its trained point, as the margin rows
judge them. The model's best point is printed beside them. A bring-up that fails its own
checks is reported as failed. The row "none" is the flat receiver of today through the same
steps: 4.8 mV and 0.063 UI at ss, against 4.84 mV and 0.062 UI in the CI run of 3866209,
whose model that run built and did not read from the committed file.

Candidates
----------

Run: ``python3 -m dqslice.ctle_study --json ...`` with the module committed beside this
note (model); its bisection was moved into ``model.last_passing`` after the runs, with the
same steps. Margins are the worse judged part's at its trained point; the margin rows
(20 mV and 0.15 UI) are judged at ss.

=================  =====  =============  ===============  ===============  ===============  ===============
candidate          boost  PDA eye, ss    trained, tt      trained, ss      trained, ff      best point, ss
(G, fz, fp1)       (dB)   (mV, UI)       (mV / UI)        (mV / UI)        (mV / UI)        (mV / UI)
=================  =====  =============  ===============  ===============  ===============  ===============
none               0.00   52.1, 0.587    6.4 / 0.053      4.8 / 0.063      8.7 / 0.107      11.6 / 0.106
G1.5 z1.5 p4       5.82   144.0, 0.774   34.0 / 0.120     43.0 / 0.210     49.7 / 0.216     58.4 / 0.127
G1.5 z1.5 p6       7.23   144.5, 0.782   bring-up fails   39.5 / 0.212     46.4 / 0.231     53.5 / 0.115
G1.5 z2 p4         3.72   117.9, 0.745   bring-up fails   42.3 / 0.208     46.8 / 0.210     46.9 / 0.215
G1.5 z2 p6         5.13   131.1, 0.768   33.5 / 0.123     40.1 / 0.205     46.9 / 0.222     50.4 / 0.099
G1.5 z2.5 p4       2.24   88.7, 0.696    23.6 / 0.113     27.0 / 0.170     32.1 / 0.183     32.0 / 0.213
G1.5 z2.5 p6       3.65   109.9, 0.733   bring-up fails   38.6 / 0.217     43.6 / 0.217     42.9 / 0.154
G2 z1.5 p4         5.82   144.0, 0.774   35.7 / 0.125     44.3 / 0.207     50.9 / 0.215     59.5 / 0.129
G2 z1.5 p6         7.23   144.5, 0.782   bring-up fails   41.3 / 0.217     47.9 / 0.235     54.5 / 0.117
G2 z2 p4           3.72   117.9, 0.745   bring-up fails   43.7 / 0.214     47.9 / 0.209     48.0 / 0.218
G2 z2 p6           5.13   131.1, 0.768   35.0 / 0.128     41.9 / 0.210     47.8 / 0.224     51.5 / 0.101
G2 z2.5 p4         2.24   88.7, 0.696    24.5 / 0.117     28.8 / 0.184     33.3 / 0.187     33.1 / 0.217
G2 z2.5 p6         3.65   109.9, 0.733   bring-up fails   39.3 / 0.219     45.1 / 0.221     44.1 / 0.157
=================  =====  =============  ===============  ===============  ===============  ===============

What the table shows
--------------------

At ss every candidate with at least 2 dB of boost leaves both margin rows met in the model
at the trained point, with 27 to 44 mV and 0.17 to 0.22 UI against 20 mV and 0.15 UI. The
DC gain moves the voltage margin by 0.7 to 1.8 mV between 1.5 and 2, through the samplers'
offsets alone. At 5 dB and more the model's best point falls to 0.10 to 0.13 UI at ss while
the trained point keeps about 0.21 UI, because
the best point takes the widest vertical opening, which lies on the flank of a boosted
eye (U4). So the best point would have rejected candidates that the trained point keeps,
and the study judges at the trained point.

At tt six candidates fail the bring-up's own check that the trained delay sits in a passing
run as long as the longest one (``check_centred`` in ``tests/cocotb/dq_ctrl_cases.py``):
the logic trained a part into a run that starts at delay code 0 (runs 0 to 55, 0 to 57 and
0 to 60) where the longest run is 65 to 70 codes. At tt the first eye at the trained slip
begins below delay code 0, so that run is cut by the end of the line and its centre is not
the eye's; the same cut is behind the listed miss of logic case duty_tt. The boosted eye is
wider, so the cut run grows as long as the others and the logic takes it more often. This
is a fault of the logic's choice of run, not of the candidates, and the equaliser's issue
has to mend it (for instance by not centring in a run cut by either end of the line) before
its rows can be judged at tt.

At tt the trained time margins (0.113 to 0.128 UI) are below the row's 0.15 UI, which is
judged at ss only; at ss and ff they exceed it.

Reach
-----

The reach row is judged where the logic trains, by bisection on the trace loss from 5 to
16 dB in seven steps after both ends, with the model trained again at each loss (run:
``python3 -m dqslice.ctle_study --reach --candidates "G2 z2 p4,G2 z2 p6,none"``, model). A
loss at which a bring-up fails its checks counts as a failure.

==================  ============  ============  ============
candidate           reach, tt     reach, ss     reach, ff
==================  ============  ============  ============
none                7.75 dB       7.75 dB       7.92 dB
G2 z2 p4            bring-up      10.41 dB      11.45 dB
                    fails at 7 dB
G2 z2 p6            8.87 dB       12.13 dB      12.48 dB
==================  ============  ============  ============

The flat receiver's trained reach, 7.75 dB at ss, lies below the best-point reach that the
blocks bench prints (8.38 dB at ss in the CI run of 3866209), as U4 expected. At ss and ff
both candidates reach beyond the row's 9 dB and G2 z2 p6 beyond the stretch row's 10 dB. At
tt the reach of G2 z2 p6 ends at 8.87 dB because the bring-up fails there, not the margins:
at 8.95, 9.13 and 10.5 dB the logic centres the +3 sigma part in a passing run that starts
at delay code 0 (codes 0 to 58, 0 to 57 and 0 to 49, where the longest runs are 63, 63 and
66 codes). So the logic's choice of run, above, is the first thing to mend for the reach
at tt as well.

Choice for the circuit
----------------------

The study points at a DC gain of about 2 with the zero near 2 GHz and the first pole between
4 and 6 GHz (3.7 to 5.1 dB at 4 GHz), inside the plan's window of 3 to 5 dB with the zero
between 1.5 and 2.8 GHz; the higher pole gives the most reach. The passives' spread moves the
zero by 0.76 to 1.39 times, 1.5 to 2.8 GHz for a 2 GHz zero, which the rows at 1.5 and
2.5 GHz nearly bracket. These are an ideal
transfer's figures: the circuit's own pulses, noise, offset, kick and compression decide.
