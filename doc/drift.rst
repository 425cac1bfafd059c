Drift after training
====================

Read training sets the strobe delay, the duty-cycle trim and each bit's VREF at the
temperature and supplies where it runs. The read strobe path is 2 to 6 UI of CMOS delay from
the pad to the sampler clocks, while the data path through the read equaliser is about a
tenth of a UI, so the sampling instant moves with the strobe path alone when the die warms or
VDD moves. Over the whole temperature range the move is two to three times the trained time
margin at ss. The slice therefore follows the drift in small steps after training and
retrains in full only where it cannot follow.

How the slice follows the drift
-------------------------------

Training prefers a short delay with room to move. Passing bands of the byte lie one UI apart,
each at its own read slip, and training takes the lowest band whose run, widened by the band
room M on either side, stays inside the 256 codes. Where none qualifies it takes the band with
the most room (``doc/logic.rst``, "Band choice").

A tracking update follows the two failing edges of the trained run. It reads a window of
plus and minus E codes around each stored edge with the training burst, at the trained VREFs
and trim, moves the delay to the middle of the new edges and stores them. The change of the
odd timing is read from the same pass: at an even slip the even DQ bits' lone zeros fall on
``clk_e`` and the odd bits' on ``clk_o``, so the shift between the two groups since training
moves the trim, with no trim sweep of its own. When a window would pass an end of the range
the update steps to the band one UI away and changes the read slip by one. An edge that is
not inside its window changes nothing, raises ``track_lost`` and starts a full training.

Updates are raised by a timer (``INTERVAL``), by the ``track_req`` input, by a register write,
and after a commanded supply step (``supply_step``) once the supply is reported settled
(``supply_settled``) and has been quiet for 500 cycles. From the step until that update ends,
mission reads wait. The update holds the bus (``bus_hold``): it waits for the burst in flight
to end, and commands given meanwhile are kept and served after it. Codes change only between
reads. A new step or a ZQ stop during an update restarts its sweep. ZQ calibration runs again
on every timer tick and once a commanded supply step has settled, outside the bus hold. In
mission a ZQ failure or pause time-out sets its flag and keeps the last pair without halting
the byte. Ports, registers and flags are in ``doc/logic.rst``.

========================== ============= ==================================================
register field             reset         meaning
========================== ============= ==================================================
``INTERVAL`` [15:0]        3052          timer interval in units of 16384 word cycles
                                         (100.0 ms); 0 stops the timer
``WINDOW`` [7:0], E        4             codes each side of each stored edge
``WINDOW`` [15:8], M       34            codes of room each side that a band needs
``TRACK`` [1]              1             tracking enable
========================== ============= ==================================================

The move on transistors
-----------------------

The blocks bench measures the move at each corner with the corner's process, passives and
VDDQ held (``python3 -m dqslice.drift``, schematic). The strobe path is probed from the strobe
pad to ``clk_e`` at codes 0, 64, 128, 192 and 255, each after its own static preamble; the
read equaliser's group delay is taken at 2 GHz; the DQ termination is measured at the corner's
ZQ codes; and ZQ is run again on transistors at the other temperature. The tables below come
from the runs that wrote the drift tables of the committed model files (tt at commit 65fd21d,
ss and ff at commit f3c7f49), with the circuits of every later commit.

============================== =============== =============== ===============
figure                         tt (25 °C)      ss (105 °C)     ff (-10 °C)
============================== =============== =============== ===============
delay at code 0 / 128 / 255    267.7 / 418.3 / 367.5 / 576.6 / 206.0 / 320.9 /
                               568.3 ps        785.0 ps        435.3 ps
move from -10 to 105 °C,       27.3 / 43.2 /   34.6 / 54.6 /   21.8 / 34.3 /
code 0 / 128 / 255             58.6 ps         74.3 ps         46.7 ps
the same per °C                0.24 / 0.38 /   0.30 / 0.47 /   0.19 / 0.30 /
                               0.51 ps/°C      0.65 ps/°C      0.41 ps/°C
move over VDD 0.665 to 0.735 V 0.45 / 0.70 /   0.56 / 0.88 /   0.36 / 0.55 /
code 0 / 128 / 255             0.95 ps/mV      1.19 ps/mV      0.74 ps/mV
odd timing at code 128,        -1.3 ps         -1.6 ps         -1.0 ps
-10 less 105 °C
equaliser group delay,         2.4 ps          1.0 ps          3.1 ps
move from -10 to 105 °C
DQ termination at -10 / own /  39.1 / 40.2 /   37.4 / 39.8 ohm 40.7 / 44.9 ohm
105 °C, codes held             42.5 ohm
pull-up after a 5 % VDD step   42.1 ohm        38.6 ohm        48.5 ohm
down (tt, ff) or up (ss),
codes held
after ZQ again at the other    40.5 ohm at     40.0 ohm at     40.9 ohm at
temperature, worst of pull-up, -10 °C          -10 °C          105 °C
pull-down, termination
============================== =============== =============== ===============

The strobe path slows as it warms and as VDD falls, and the move grows with the code, so the
delay code of a tracked run falls as the die warms. The equaliser moves the data by a tenth
of the strobe's move, in the same direction. The termination leaves its 36 to 44 ohm window at
ff when the die is hot and the codes are held, and the pull-up does so after a VDD step down,
which is why ZQ runs again on the timer and after every commanded supply step.

Updates and their time
----------------------

An update at E = 4 reads about 50 codes, two windows of plus and minus four codes widened by
the lone zeros' reach of 10 to 24 codes, at 18 cycles a code with the training burst alone. In
the blocks bench's crossings in the CI run of faa3201 (logic on the model) the longest update
took 1.86, 1.79 and 1.83 µs at tt, ss and ff (row ``update_time``, at most 5 µs), over 390, 230
and 230 updates of the two judged strobe parts, with no lost track and no band step. In the
same bench at commit de798fd one update of the -3 sigma part at tt lost its track on a single
noisy read, which a reread now covers (``doc/failures/logic-update-edge-noise-and-range-end.rst``).

A move that an update cannot follow is recovered by full training, which the logic bench
times on the model: the whole range at once at ss (``at_once_ss``) in 45.5 µs, a step of 20 °C
at tt (``past_window``) in 28.3 µs, and a 5 % VDD step down at tt (``vdd_step_tt``), which moves
the strobe by about 25 codes, in 40.4 µs after a ZQ rerun. Mission reads wait through it.

Margins as the die's temperature moves
--------------------------------------

The blocks bench trains both judged strobe parts at the corner's own point, then crosses the
whole temperature range in one-degree steps with an update after each (ss 105 to -10 °C, ff
-10 to 105 °C, tt 25 to 105 to -10 °C). Each step stands for one timer interval of 100 ms at
the datasheet's slew of 10 °C/s. Every step is judged on the model moved to its temperature,
with the ZQ pair rerun, on the codes before its update (the drift between two updates) and on
the codes after it, and the worst of every step and both parts is the tracked margin. The
untracked margin keeps the trained codes at the worse end of the range. Figures from the
blocks bench in the CI run of faa3201 (model fitted to the schematic):

====== =================== =================== ===================
corner trained             tracked over the    untracked at the
                           crossing            worse end
====== =================== =================== ===================
tt     33.3 mV, 0.196 UI   33.2 mV, 0.192 UI   -0.5 mV, -0.002 UI
ss     27.3 mV, 0.167 UI   27.1 mV, 0.165 UI   -67.0 mV, -0.158 UI
ff     36.7 mV, 0.222 UI   36.2 mV, 0.208 UI   0.6 mV, 0.002 UI
====== =================== =================== ===================

The rows ``drift_margin_voltage`` and ``drift_margin_time`` hold the tracked figures at ss to
the specification's margin limits of 20 mV and 0.15 UI. A part trained at 105 °C at ss and run
at -10 °C on its trained codes has no eye left, and tracking keeps all but 0.2 mV and
0.002 UI of its trained margin.

Training's band choice with room to move changed the trained points at tt most. Before it,
the judged parts at tt trained at delay codes 222 and 36, in bands cut by an end of the range,
and the worse kept 27.9 mV and 0.129 UI (CI run of 71e950c). In the CI run of faa3201 they train in the middle
band at 123 and 133 and keep 33.3 mV and 0.196 UI. At ss the parts train at 97 and 111 as
before, and the worse keeps 27.3 mV and 0.167 UI against 29.5 mV and 0.174 UI; at ff they train
at 95 and 105 against 97 and 107 and keep 36.7 mV and 0.222 UI against 34.9 mV and 0.203 UI.
The training reads on the model changed with the band one UI away at the next slip, and the
cause of the smaller margin at ss, at the same delay codes, was not analysed.

The nominal path probed at the codes where the updates leave the parts moves within 0.18,
0.30 and 0.54 ps at tt, ss and ff of the model's move there (``landing_model_error_ps``). The
judged parts realised on transistors there, at the far end of the range, keep 1.05, 3.65 and
1.74 ps of odd timing against the trim step and delay step of 2.62, 3.24 and 2.31 ps. At ss the
-3 sigma part misses that allowance by 0.41 ps, and the case stands in ``signoff/pending``
(drift_landed_trim).

Timer interval and supply noise
-------------------------------

A delay code spans 1.2, 1.6 and 0.9 ps at tt, ss and ff near the trained codes, and the path
moves 0.38, 0.49 and 0.27 ps/°C there, so a code of move takes about 3 °C at every corner.
Because the stored edges go halfway to the found ones at each update, E = 4 follows a move of
at most one code an update with two steps to spare. At the datasheet's slew of 10 °C/s the
longest timer interval is therefore 300 ms. The reset interval of 100 ms moves the die 1 °C an
update, which the crossings above judge.

The 5 ps of deterministic jitter in the link budget is the board-skew allowance, so supply
noise on the strobe path has none of its own. At ss the tracked time margin lies 0.015 UI
(1.9 ps) above the row, and the strobe path moves 0.88 to 1.0 ps/mV of VDD at the trained
codes, so VDD noise on the strobe path within a read must stay below about 2 mV peak at ss.

The lane hot on transistors
---------------------------

``make drift CORNER=tt`` trains the nominal part at tt on the model, follows the temperature
to 105 °C on the model in 80 updates, runs ZQ again on transistors at 105 °C, and then runs the
lane at 105 °C twice, side by side: on the codes trained at 25 °C and on the codes after the
updates. Both lanes carried 256 bits each way with no error (schematic, run at commit 9282e4e).

======================================= ====================== ======================
figure at 105 °C                        codes trained at 25 °C after the updates
======================================= ====================== ======================
codes: pull-up, pull-down, delay, trim  47, 57, 134, +4        52, 63, 111, +5
errors, write and read, bits            0, 0, 256              0, 0, 256
read eye at the pad                     73.0 mV, 0.68 UI       71.2 mV, 0.68 UI
eye at the equaliser's output           162.5 mV, 0.82 UI      158.1 mV, 0.82 UI
clk_e sampling instant after the pad    82.4 ps                54.7 ps
eye's start, settled edges
model eye at the equaliser's output,    189.5 mV, 16.6 %       184.4 mV, 16.6 %
error against the lane
======================================= ====================== ======================

The sampling instant is the settled phase of ``clk_e`` with the sampler aperture in the
equaliser's output eye, plus the output eye's start less the pad eye's. The updates moved it
27.7 ps earlier, about the strobe path's move at code 134 from 25 to 105 °C on the model. The
256 bits of each lane show no error but cannot show a low error rate, and the transient has
no device noise. The model moved to 105 °C gives an eye 16.6 % above the lane's, within the
specification's 20 % but against 5.2 % for the model at 25 °C in the lane bench at tt (CI run
of 4167624). The moved model shifts the timing and scales the read pulses by the termination
alone, and the equaliser's gain and the pulses' shape at 105 °C were not fitted.
