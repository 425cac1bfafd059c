Every wire load doubled
=======================

On ASAP7 nothing analog is drawn, so the rerun with every wire load doubled stands in for
layout. Every wire capacitor of the circuits and benches is written as
``{... * wire_scale}``, and ``make wires CORNER=...`` runs
``python3 -m dqslice.lane --corner CORNER --wire-scale 2 --mismatch``: the blocks with their
sixteen mismatch draws, the model, the logic's bring-up of the nominal part and of the two
judged strobe parts, the block figures and margin rows, then the lane transient of 256 bits
on the nominal part's codes, all at wire_scale 2.

That run is a make target and not in CI: at each corner it costs about as much again as the
blocks bench and the lane bench together (``blocks_cpu_s`` 3,284, 3,366 and about 3,100 CPU
s at tt, ff and ss on the machine of those runs, and the transient 17 to 19 CPU minutes).

The nominal form, tried in the sign-off
---------------------------------------

A cheaper form runs the nominal part only: ``make wires-nominal CORNER=...``, which is
``python3 -m dqslice.lane --wire-scale 2 --full-sweep``. Like the lane bench it
characterises the blocks without the mismatch draws and trains the nominal part on that
model, then runs the lane transient of 256 bits at its codes, all at wire_scale 2. Unlike
the lane bench it measures the strobe delay at all 256 codes (the same transients side by side as
the blocks bench), so that it prints the delay step row, and keeps the sparse trim sweep of
every fourth code. It prints the ZQ codes and the impedance at them, the delay step and
range, the lane's errors, eye and energy, and no margins: the margin rows judge the 3-sigma
strobe parts, which need the draws.

It ran as the command bench ``wires`` of the sign-off in the CI run of f5bef76 (a fresh
clone beside the shared folder, empty HOME). That CI run took 49.9 minutes of wall time and
302.5 CPU minutes, against 45 and 240, with the three wires benches about 100 CPU minutes of
it (``doc/cost_blocks.rst``), so the bench was taken out of the sign-off again and the
wires rows stay open (``signoff/pending``, row wires_run). Its figures (schematic):

==========================================  ===========  ===========  ===========
figure, CI run of f5bef76, wire_scale 2     tt           ss           ff
==========================================  ===========  ===========  ===========
PRBS7 errors in 256 bits                    0            0            0
read eye at the pad (mV)                    70.70        65.84        74.97
read eye width (UI)                         0.687        0.689        0.685
largest delay step (ps)                     3.43         5.15         2.16
delay range (UI)                            2.71         3.82         2.03
lane delay code, duty trim                  200, +5      78, +3       87, +4
energy (pJ a bit)                           0.515        0.454        0.613
block characterisation (CPU s)              1,211        1,430        1,053
lane transient (CPU s a simulated bit)      3.12         2.77         3.07
==========================================  ===========  ===========  ===========

So the stretch rows wires_prbs, wires_delay_step, wires_delay_range and wires_eye_width are
met, wires_eye_height is missed at ss (65.84 mV against 70 mV), and the two margin rows
printed no figure. The delay step and range agree with ``make wires`` (3.36, 5.08 and 2.15
ps; 2.71, 3.82 and 2.03 UI, whose strobe sweep ran as one transient then), and the codes
and eye at ss with its lane run (code 78, 65.8 mV).

Runs on the finished circuits
-----------------------------

``make wires CORNER=tt``, ``ss`` and ``ff`` at commit 825efa3, the three side by side on this
machine beside other runs, with the read equaliser, the resized duty-cycle corrector and the
strobe parts at the bound on the draws' sigma. The wire_scale 1 columns are the blocks and
lane benches of the CI run of 0f92d22, whose circuits are the same. Figures are from the
schematic, except the margins, the reach and the training time, which are the model's fitted
to those runs.

===========================================  ==================  ==================  ==================
figure                                       tt, 1 / 2           ss, 1 / 2           ff, 1 / 2
===========================================  ==================  ==================  ==================
PRBS7 errors in 256 bits                     0 / 0               0 / 0               0 / 0
read eye at the pad (mV)                     71.2 / 71.1         67.7 / 67.7         75.0 / 74.9
read eye width at the pad (UI)               0.680 / 0.680       0.682 / 0.681       0.681 / 0.682
eye at the equaliser's output (mV)           194.4 / 194.3       147.8 / 146.5       211.5 / 211.1
model eye against the lane's (%)             5.2 / 5.1           7.7 / 6.8           2.3 / 2.1
largest delay step (ps)                      1.54 / 3.52         1.94 / 5.08         1.33 / 2.08
delay range (ps)                             299.9 / 338.4       416.2 / 477.5       228.3 / 253.3
delay range (UI)                             2.40 / 2.71         3.33 / 3.82         1.83 / 2.03
trim step (ps)                               1.09 / 1.39         1.31 / 2.12         0.86 / 1.10
worst seed's duty error, trim 0 (ps)         -12.4 / -14.0       -16.9 / -20.6       -9.2 / -9.2
model margin, worse judged part (mV)         19.7 / 32.5         29.5 / 27.2         34.9 / 35.0
model margin, worse judged part (UI)         0.077 / 0.173       0.175 / 0.146       0.203 / 0.209
reach, trained at each loss (dB)             12.39 / 12.22       13.08 / 12.39       12.82 / 12.73
judged parts on transistors, a trim and a    -2.09 / +4.58       +0.90 / +5.54       +1.49 / +1.94
delay step less their odd timing (ps)
checks of the logic bench that the trained   1 / 0               0 / 1               0 / 0
codes miss
energy (pJ a bit)                            0.585 / 0.611       0.506 / 0.528       0.727 / 0.744
strobe path's share (pJ a bit)               0.210 / 0.222       0.174 / 0.182       0.285 / 0.288
lane delay code                              35 / 199            111 / 80            106 / 82
training time (us)                           38.7 / 42.7         47.4 / 40.2         47.4 / 46.7
blocks characterisation (CPU s)              2,123 / 2,641       2,103 / 2,707       2,251 / 2,583
lane transient (CPU s a simulated bit)       2.37 / 2.37         2.13 / 2.12         2.59 / 2.52
===========================================  ==================  ==================  ==================

The strobe delay line moves most. Its largest step grows by 2.3, 2.6 and 1.6 times at tt, ss
and ff, to 5.08 ps at ss, within the 6 ps of the wires row, and its range by 11 to 15 %. The
trim step grows by a quarter to three fifths with the corrector's loaded nodes, and the trim
reaches the judged parts, which keep at most 1.7 ps on transistors at ss. The pad eye, the
equaliser's eye and the lane's errors barely move, because the pad network's wires are a few
fF against 200 fF pads. The energy rises by 2 to 5 %. The model's margins at ss fall to
27.2 mV and 0.146 UI for the +3 sigma part (delay 204, trim -15), against 29.5 mV and
0.175 UI at wire_scale 1, so the stretch row wires_margin_time (0.15 UI) is missed by
0.004 UI, and wires_margin_voltage is met. At ss the nominal part's codes miss one of the
logic bench's checks (delay code 80 in a run of 51 where one of 55 passes), at tt none do.
At tt and ss the lane's delay moved by a whole band (35 to 199 and 111 to 80), as the
training takes the other band of its slip when the wires shift the eye along the line.

Rows at wire_scale 2 (stretch rows, which gate nothing): wires_prbs, wires_delay_step,
wires_delay_range, wires_eye_width and wires_margin_voltage are met at every corner where
they are judged, wires_eye_height is missed at ss (67.7 mV against 70 mV, as at wire_scale 1)
and wires_margin_time is missed at ss (0.146 UI against 0.15 UI).

Earlier runs
------------

The runs below are of earlier circuits, kept for the record.


All figures are from the schematic, except the margins and reach, which are the model's
(fitted to those schematic runs). The wire_scale 2 runs are ``make wires`` at commit cee78ec,
side by side on this machine. Later commits changed how the runs are made (the strobe sweeps
in parts, the run cache since removed, the lane transient without the ZQ blocks and with merged legs) and
not the circuits; at wire_scale 1 those changes moved the figures by the amounts that
``doc/cost_strobe.rst`` and ``doc/cost_lane.rst`` give, and the wire_scale 2 runs were not
repeated with them. The wire_scale 1 columns are the benches of the CI rehearsal of 0696633
(the same circuits).

At ss the run with the draws stopped in the bring-up of the +3 sigma strobe part on the
model: the logic trained it into a passing run of 40 delay codes where the longest run was
44 (delay code 69, slip 0, trim -15), and the bring-up check allows 3 codes
(``check_centred`` in ``tests/cocotb/dq_ctrl_cases.py``). Its strobe and sampler runs had
finished, so its delay figures are given. The ss lane figures come from a second run without
the draws (``python3 -m dqslice.lane --corner ss --wire-scale 2``), which trains the nominal
part as the lane bench does. So at ss there are no margin rows at wire_scale 2, and the
stretch rows wires_margin_voltage and wires_margin_time are not measured.

The ss runs were made twice. The first pair (``make wires`` at cee78ec, the run without the
draws at 0c1714f) read every bit wrong because of the retimer (below). The retimer was then
given a divider for each strobe phase, and the pair was run again (``make wires`` at
56f83e0, the run without the draws at b90ff24, the same circuits). ``make wires`` stopped at
the same bring-up check with the same codes, and the run without the draws was error-free.
The ss column at wire_scale 2 is from that second pair.
The tt and ff columns were not run again with the new retimer, whose own bench passes at tt
and ff up to wire_scale 3 (``doc/failures/retimer-divider-copy-half-cycle.rst``).

======================================  ===============  ===============  ===============
figure                                  tt, 1 / 2        ss, 1 / 2        ff, 1 / 2
======================================  ===============  ===============  ===============
PRBS7 errors in 256 bits                0 / 0            0 / 0            0 / 0
read eye at the pad (mV)                69.4 / 70.0      66.2 / 65.8      75.9 / 75.9
read eye width (UI)                     0.686 / 0.687    0.689 / 0.689    0.686 / 0.686
largest delay step (ps)                 1.57 / 3.36      1.90 / 5.08      1.38 / 2.15
delay range (ps)                        300.0 / 338.4    416.2 / 477.5    228.3 / 253.3
delay range (UI)                        2.40 / 2.71      3.33 / 3.82      1.83 / 2.03
trim step (ps)                          0.85 / 1.04      0.93 / 1.21      0.67 / 0.96
worst seed's duty error, trim 0 (ps)    -12.0 / -13.7    -16.1 / -19.8    -8.9 / -10.0
model margin, worse judged part (mV)    6.2 / 7.9        4.9 / none       9.7 / 8.0
model margin, worse judged part (UI)    0.053 / 0.053    0.063 / none     0.074 / 0.052
reach (dB)                              8.45 / 8.52      8.38 / none      8.52 / 8.41
judged parts on transistors, trim       -3.74 / -3.03    -0.34 / none     -0.02 / -0.21
  margin against a step (ps)
energy (pJ a bit)                       0.490 / 0.515    0.430 / 0.454    0.594 / 0.613
strobe path's share (pJ a bit)          0.211 / 0.223    0.175 / 0.185    0.285 / 0.290
lane delay code                         31 / 201         109 / 78         109 / 85
training time (us)                      37.7 / 41.0      46.2 / 38.9      46.2 / 46.1
======================================  ===============  ===============  ===============

What moves
----------

The strobe delay line moves most, as expected. Its largest step grows by a factor of 2.1
at tt, 2.7 at ss and 1.6 at ff, because the wire of each coarse stage and of the fine
half-cells adds to a load that the fine interpolator divides, and the join of a coarse tap
(where the largest step sits) sees the coarse stage's extra delay in full. It stays within
the wires row's 6 ps at every corner (5.08 ps at ss). The range grows by 13 to 15 %, so the
line still spans 2.0 UI or more. The trim step grows by a fifth to a half and its range with
it, which helps the trim reach the judged parts.

At tt the logic trained the lane's delay to code 201 instead of 31, about 226 ps (1.8 UI) further along
the line, with the read slip at 8 bits instead of 10; the sampling instant stayed at 0.39
against 0.41 UI into the bit. The pad eye and
the model's eye barely move (the pad network's wires are a few fF against 200 fF pads), the
margins move by about 2 mV either way, and reach by 0.1 dB. The energy rises by 3 to 5 %,
most of it in the write path and the strobe path, whose wires switch every bit.

The read path failed at ss with the first retimer. In the run without the draws every one
of the 128 read bits was wrong (the 128 write bits were right), because ``rclk`` never
toggled during the read. The retimer's divider copy ``div_o`` sampled ``div_e`` on ``clk_o``
with half a strobe period (125 ps) for the path, and at ss with the wires doubled it missed.
Each strobe phase now has its own divider, and the nibble is launched where every input has
settled a strobe period before, so no path of the retimer has half a period. The run of the
new retimer at ss and wire_scale 2 was error-free, with the same eye, codes and training
time, 0.004 pJ more energy a bit, and 3.1 CPU s a simulated bit on a quiet machine. See
``doc/failures/retimer-divider-copy-half-cycle.rst``.

Rows at wire_scale 2 (stretch rows, which gate nothing): wires_prbs is met at every corner,
wires_delay_step (at most 6 ps) and wires_delay_range (at least 1.25 UI) are met at
every corner, wires_eye_height (at least 70 mV at ss) is missed (65.8 mV, as at wire_scale 1), wires_eye_width
(at least 0.5 UI at ss) is met, and the two margin rows at ss were not measured (see above;
at tt and ff the model margins are 7.9 and 8.0 mV, against 20 mV).
