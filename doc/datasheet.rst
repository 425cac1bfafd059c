x8 DQ data slice datasheet
==========================

The slice is the controller side of one LPDDR5-style byte at 8 Gb/s a pin: eight DQ lanes and
the read strobe pair, with the logic that calibrates the driver, trains the read path and
runs the byte in mission mode. It is a pre-layout design on the ASAP7 predictive FinFET
models, with a 0.7 V core supply (VDD) and a 0.5 V I/O supply (VDDQ). One DQ lane and the
read strobe path are transistor circuits, simulated in ngspice through pads and a channel
model. The other seven bits exist in the link model, which is fitted to the transistors at
each corner. The logic is synthesisable SystemVerilog, routed through the kit's OpenROAD
flow.

Every figure in this datasheet names the run behind it and says whether it comes from the
schematic (transistor runs of the circuits with junction estimates and wire loads, no
extracted layout), from the model (the link model fitted to those runs at the same corner),
or from the layout (the routed logic, timed with extracted parasitics). Unless a table says
otherwise, its figures come from the CI run of commit 4167624 (a fresh clone, ``bash
.ci/run``, whose sign-off benches are ``blocks``, ``lane`` and ``equaliser`` at their corners
and ``logic`` and ``flow`` once). The corners are tt (0.70 V, 0.50 V VDDQ, 25 C), ss (0.665 V,
0.475 V, 105 C, passives 1.2 and 1.1 times) and ff (0.735 V, 0.525 V, -10 C, passives 0.8 and
0.9 times). No compliance with a standard is claimed.

Block diagram
-------------

::

   word logic 500 MHz        transistor lane (VDD 0.7 V, VDDQ 0.5 V)                    channel and DRAM
   PRBS7, training, APB  ->  gearbox 16:4 -> ser4 (2 GHz qclk0..3) -> lvstl_drv --+-- DQ pad -> trace (7 dB at 4 GHz)
                                                                                  |
   PRBS7 check  <- gearbox 4:16 <- retimer <- sampler x2 <- rx_ctle <-------------+  (the driver terminates the read)
                                    ^          ^            ^ vref_dac (per bit)
                     rd_en ---------+----------+-- dqs_buf <- dcc <- dly_fine <- dly_coarse <- dqs_rx <- RDQS_t/c pads
   ZQ loop  -> zq_replica + zq_cmp  (against an external 240 ohm RZQ)

Writes leave the word logic as 16-bit words, are serialised four to one twice and driven by
an LVSTL driver of six 240 ohm pull-up and six pull-down legs with 7-bit codes. Reads arrive
with a 4 GHz edge-aligned strobe. The strobe is received, delayed by a coarse buffer chain and
a switched-load fine line (256 codes), trimmed in duty cycle and split into ``clk_e`` and
``clk_o``. Each DQ lane has a two-stage read equaliser (CTLE) with a 2-bit boost code,
followed by two StrongARM samplers, one on each strobe edge, and a retimer into the word
clock. The equaliser compares the pad with the lane's own read VREF, a 7-bit DAC from 0.1 to
0.4 VDDQ. The block ports and their timing are in ``doc/blocks.rst``.

Pins and supplies
-----------------

================  ======  ==================================================================
pin               kind    function
================  ======  ==================================================================
DQ0 to DQ7        I/O     data pads, LVSTL to VDDQ, 40 ohm driver and 40 ohm read termination
RDQS_t, RDQS_c    in      read strobe pair, each terminated by 40 ohm to VSS during a read
ZQ                I/O     external 240 ohm 1 % reference to VDDQ
VDD               power   0.7 V core: logic, serialiser, receivers, strobe path
VDDQ              power   0.5 V I/O: driver pull-ups, VREF DACs, ZQ replica
VDD_EQ            power   0.7 V for the read equalisers, on their own supply
VSS               ground
wclk, qclk        in      500 MHz word clock, 2 GHz nibble clock (four phases in ``qclk_buf``)
APB               in/out  8-bit address, 32-bit data register port (``psel`` ... ``pslverr``)
supply_good       in      supplies are up; bring-up starts when it rises
vddq_changing     in      stops ZQ calibration while VDDQ moves
wr_cmd, rd_cmd    in      mission write and read commands, kept while ``bus_hold`` is high
track_req         in      requests a tracking update
supply_step       in      the controller commands a VDD or VDDQ step; mission reads wait
supply_settled    in      the stepped supply is reported settled
bus_hold          out     an update holds the bus; commands are kept and served after it
================  ======  ==================================================================

The logic's own ports, one a signal, are in ``doc/logic.rst`` (section "Ports").

Registers
---------

Every register is 32 bits wide at a word address. The bit fields are in ``doc/logic.rst``
(section "Registers").

=======  ===============  ====  ==================================================================
address  name             type  use
=======  ===============  ====  ==================================================================
0x00     CONTROL          rw    ZQ and training commands, mission enable, code override
0x04     OVERRIDE_ZQ      rw    pull-up and pull-down codes used while overridden
0x08     OVERRIDE_DELAY   rw    strobe delay code used while overridden
0x0C     OVERRIDE_VREF_0  rw    VREF codes of bits 0 to 3 used while overridden
0x10     OVERRIDE_VREF_1  rw    VREF codes of bits 4 to 7 used while overridden
0x14     STATUS           ro    state, done and time-out flags, checker lock, slip found, trim limit
0x18     CODES            ro    driver codes, strobe delay code and read slip in use
0x1C     VREF_0           ro    VREF codes of bits 0 to 3 in use
0x20     VREF_1           ro    VREF codes of bits 4 to 7 in use
0x24     PRBS_ERRORS      ro    errors counted by the PRBS7 checker
0x28     PRBS_BITS        ro    bits counted by the checker
0x2C     CYCLES           ro    word-clock cycles from reset release to the first mission
0x30     TRIM             rw    duty-cycle trim (-31 to +31) and the ratio of trim to delay steps (43)
0x34     BOOST            rw    read equaliser boost code (0 to 3, reset 2)
0x40     TRACK            rw    update request, tracking enable, flag clear
0x44     INTERVAL         rw    update and ZQ timer interval, 16384 cycles a unit (3052, 100 ms)
0x48     WINDOW           rw    edge window E (4) and band room M (34) in delay codes
=======  ===============  ====  ==================================================================

Bring-up and training
---------------------

After ``supply_good`` rises, the sequencer runs ZQ calibration and then read training, and
enters mission mode. ZQ calibration searches the replica's pull-down code against RZQ and
then the pull-up code against the calibrated pull-down, each by a binary search confirmed at
the code below, and hands both codes to the driver and the terminations. Read training then
makes four kinds of sweep on the eight bits at once:

1. A delay sweep over all 256 strobe codes at a VREF near VDDQ/4, which finds the byte's
   passing bands, one UI apart and each at its own read word slip. Training takes the lowest
   band whose run keeps M codes of room to either end of the range, else the band with the
   most room, so that the run can follow the drift after training (section "Drift after
   training").
2. A VREF sweep of each bit over its 128 codes at that delay, which centres each bit's VREF.
3. Up to three delay sweeps within 88 codes of the delay found so far. A sweep that can
   still move the trim is read with the training burst and the trim burst. Each bit's two
   lone zeros, one on ``clk_e`` and one on ``clk_o``, give the odd timing, and the
   duty-cycle trim moves by it times the ratio in ``TRIM``, at most twice. The delay ends in
   the middle of the byte's passing run in the last sweep.
4. When those sweeps' window reaches code 0 or code 255, one more delay sweep over all 256
   codes at the trained VREF codes and trim. If the middle of the byte's best run lies
   outside the window, the delay moves there and one more trim sweep of the new window
   follows; a band cut by one end of the range then gives way to a longer one at the other.

The boost code is a register field set for the channel and is not swept. A missing RZQ, a
comparator that never crosses, a pause of ZQ that never ends and a read with no eye each
stop the bring-up with a flag in ``STATUS`` (``doc/logic.rst``).

Training time on the model, from reset release to mission, the slowest of the nominal and
the two judged strobe parts (logic on the model, CI run of faa3201):

======================  ========  ========  ========  =========
figure                  tt        ss        ff        limit
======================  ========  ========  ========  =========
ZQ and read training    47.4 us   47.4 us   41.3 us   100 us
======================  ========  ========  ========  =========

The training trace below is the logic's search on the ss model file: each read's delay code
and each bit's VREF code, marked by whether the burst came back whole.

.. image:: plots/training_trace_ss.png

Drift after training
--------------------

The strobe path from the pad to the sampler clocks is 2 to 6 UI of CMOS delay, so the
trained sampling instant moves as the die's temperature and VDD move: by 27 to 74 ps over
-10 to 105 °C and 0.4 to 1.2 ps/mV, more at long delay codes and at ss (``doc/drift.rst``,
schematic). In mission the logic follows the move with tracking updates, each a short read of
the trained run's two failing edges that recentres the delay and moves the duty-cycle trim by
the odd timing read in the same pass. The timer raises an update and a ZQ rerun every 100 ms
(``INTERVAL``), and the controller can request one (``track_req``) or announce a supply step
(``supply_step``, ``supply_settled``). An update holds the bus for at most 1.9 µs, and
commands given meanwhile are served after it.

===================================================== ==========================================
figure                                                value
===================================================== ==========================================
die temperature slew                                  at most 10 °C/s
timer interval (reset, longest for that slew)         100 ms, 300 ms
update time, longest over the crossings               1.86 µs (5 µs limit), logic on the model
margins at ss over a tracked crossing of -10 to 105 °C 27.1 mV, 0.165 UI (20 mV, 0.15 UI), model
the same with no tracking, worse end                  -67.0 mV, -0.158 UI, model
impedance after the move and a ZQ rerun, worst        40.5, 39.9, 40.9 ohm at tt, ss, ff,
                                                      schematic (36 to 44 ohm)
full training after a move tracking cannot follow     28 to 46 µs, logic on the model
VDD noise on the strobe path within a read, ss        below about 2 mV peak
===================================================== ==========================================

The figures come from the CI run of faa3201; ``doc/drift.rst`` gives them by corner with
the runs behind them.

Link budget
-----------

The margins are the model's, at 1e-12, at the points that the logic trains to on the model.
The model takes the read pulse responses of the transistor driver and bench DRAM through the
channel at the equaliser's differential output, referred to the pad by the equaliser's DC
gain, with the far-end crosstalk of both neighbours, and adds the budget below. Voltages are
referred to the pad, so a voltage margin is in VREF volts. The margin rows judge the strobe
part whose odd timing lies 3 times the 90 % upper bound of the mismatch draws' pooled sigma to
each side of their mean (``doc/margins.rst``).

===================================  ==================  ==================  ==================
term (model, CI run of 4167624)      tt                  ss                  ff
===================================  ==================  ==================  ==================
peak-distortion eye at the output    141.3 mV, 0.80 UI   137.7 mV, 0.79 UI   138.2 mV, 0.82 UI
random jitter                        1.5 ps rms          1.5 ps rms          1.5 ps rms
deterministic jitter, each side      2.5 ps              2.5 ps              2.5 ps
strobe drift after the preamble      1.74 ps late        2.02 ps late        1.70 ps late
noise at the pad, equaliser and      1.30 mV rms         1.71 mV rms         1.11 mV rms
samplers
half the samplers' 3-sigma offset    4.39 mV             6.44 mV             3.83 mV
difference
samplers' kick at each other's       2.25 mV             1.22 mV             2.39 mV
aperture
strobe draws' pooled sigma, bound    4.13, 5.47 ps       6.18, 8.19 ps       3.00, 3.98 ps
judged parts' odd timing less the    +15.1 / -17.0 ps    +22.6 / -26.9 ps    +11.0 / -13.0 ps
nominal, +3 / -3
duty error the trim leaves them      +1.97 / -3.82 ps    -1.35 / +0.89 ps    -0.04 / -0.81 ps
margin, worse judged part            27.9 mV, 0.129 UI   29.5 mV, 0.174 UI   34.9 mV, 0.203 UI
margin, nominal part                 28.8 mV, 0.136 UI   29.9 mV, 0.180 UI   34.0 mV, 0.208 UI
limit                                                    20 mV, 0.15 UI
===================================  ==================  ==================  ==================

The margin rows are specified at ss and are met there. At tt the +3 sigma part's byte passes
in a run of 59 delay codes cut by code 0 and one of 66 cut by code 255; read training's last
sweep over every delay code trains it to code 222 in the longer run, where the trim leaves
it +1.97 ps on the model. The -3 sigma part at tt keeps -3.82 ps on the model, four trim codes
short of the ideal (logic case ``duty_tt``, listed in ``signoff/pending``). The contour plot shows
the ss eye, its 1e-12 contour and the trained points of the three parts.

.. image:: plots/margin_contour_ss.png

Channel loss
------------

The bench channel is the project's own model of a 40 ohm trace, 7.0 dB of loss at 4 GHz, with
200 fF at each end and two neighbours coupled along the whole trace (``doc/channel.rst``).

.. image:: plots/channel_loss.png

Reach is the largest trace loss at 4 GHz at which both margins stay positive, with the logic
trained again on the model at each loss, bisected to 0.25 dB from 8 dB. At the default boost
code (model, CI run of 4167624):

======================================  ========  ========  ========  ===================
figure                                  tt        ss        ff        limit
======================================  ========  ========  ========  ===================
reach where the logic trains            12.50 dB  13.00 dB  12.75 dB  9 dB, stretch 10 dB
reach at the best point                 14.55 dB  14.36 dB  13.76 dB
======================================  ========  ========  ========  ===================

At every boost code, with the read pulses taken on transistors at that code through the
bench channel and every other table of the corner's model file as measured at code 2 (the
equaliser's noise, offset and kick among them), the reach and the peak-distortion eye are
(model on schematic pulses, ``python3 -m dqslice.boost_reach`` at 825efa3 on the model files
of b121677):

==========  ============================  ============================  ============================
boost code  tt: eye, reach, best point    ss: eye, reach, best point    ff: eye, reach, best point
==========  ============================  ============================  ============================
0           119.5 mV, 10.16, 11.79 dB     121.8 mV, 10.41, 11.77 dB     102.8 mV, 10.33, 11.26 dB
1           132.7 mV, 11.10, 13.32 dB     133.4 mV, 12.13, 13.24 dB     130.6 mV, 11.62, 12.54 dB
2 (reset)   141.3 mV, 12.39, 14.55 dB     137.7 mV, 13.08, 14.36 dB     138.2 mV, 12.82, 13.76 dB
3           144.7 mV, 13.42, 15.73 dB     141.8 mV, 13.85, 15.20 dB     147.5 mV, 13.77, 14.73 dB
==========  ============================  ============================  ============================

At code 2 the figures equal those of the CI run, whose model files hold the same runs. The
reach keeps the 9 dB row at every code and corner. Code 3 reaches furthest at each corner,
but its noise was not measured, so the model takes code 2's noise for it and its reach is
an estimate that leaves out the higher noise of more boost.

Energy per bit
--------------

Energy of the driver, terminations, receiver, equaliser, strobe path and clock buffers over a
write burst and a read burst of 128 bits each, divided by the 256 bits, on the lane's
transistors (schematic, lane bench, CI run of 4167624):

==========================================  ==========  ==========  ==========
term                                        tt          ss          ff
==========================================  ==========  ==========  ==========
write driver                                0.120 pJ    0.115 pJ    0.129 pJ
DQ termination                              0.028 pJ    0.025 pJ    0.031 pJ
RDQS terminations                           0.062 pJ    0.056 pJ    0.068 pJ
strobe path and clock buffers               0.210 pJ    0.174 pJ    0.285 pJ
read equaliser                              0.097 pJ    0.078 pJ    0.133 pJ
the rest (serialiser, samplers, retimer)    0.067 pJ    0.058 pJ    0.080 pJ
total                                       0.585 pJ    0.506 pJ    0.727 pJ
limit                                       1.0 pJ
==========================================  ==========  ==========  ==========

The strobe path is charged in full to the one lane.

Lane on transistors
-------------------

The lane carries PRBS7 write and read bursts word to word through pads and channel on
transistors at each corner, with the codes that the logic found on the model (schematic,
lane bench, CI run of 4167624). The transient proves no low error rate: it compares 256 bits.

==========================================  ==================  ==================  ==================
figure                                      tt                  ss                  ff
==========================================  ==================  ==================  ==================
PRBS7 errors in 256 bits                    0                   0                   0
read eye at the pad                         71.2 mV, 0.68 UI    67.7 mV, 0.68 UI    75.0 mV, 0.68 UI
read eye at the equaliser's output          194.4 mV, 0.83 UI   147.8 mV, 0.84 UI   211.5 mV, 0.80 UI
model eye against the lane's                5.2 %               7.7 %               2.3 %
driver and termination at 0.25 V            40.1, 40.2, 40.2    40.0, 39.8, 39.8    41.3, 40.7, 40.7
(pull-up, pull-down, ODT, ohm)
strobe delay step, range                    1.54 ps, 2.40 UI    1.94 ps, 3.33 UI    1.38 ps, 1.83 UI
==========================================  ==================  ==================  ==================

.. image:: plots/lane_eyes_ss.png

The pad eye at ss is 67.7 mV against the specification's 70 mV, and that row is out of reach
after three recorded attempts (``doc/attempts/eye_height_1.rst`` to ``eye_height_3.rst``). The
channel couples both neighbours along the whole trace, and an IP that added no capacitance at
all to the 200 fF pad would give about 68.6 mV on the lane (``doc/margins.rst``). The IP adds
about 181 fF at tt, most of it the driver with its own termination, against the plan's 60 fF.
The samplers decide behind the equaliser, whose eye at ss is 147.8 mV, and the margin rows
are met there.

Every wire load doubled
-----------------------

On ASAP7 nothing analog is drawn, so the lane rerun with every wire load doubled stands in
for layout (``make wires`` at 825efa3 at each corner, schematic and model, against the CI run
of 0f92d22; the whole table and what moves are in ``doc/wires.rst``):

=====================================  ==================  ==================  ==================
figure, wire_scale 1 / 2               tt                  ss                  ff
=====================================  ==================  ==================  ==================
PRBS7 errors in 256 bits               0 / 0               0 / 0               0 / 0
read eye at the pad (mV)               71.2 / 71.1         67.7 / 67.7         75.0 / 74.9
eye at the equaliser's output (mV)     194.4 / 194.3       147.8 / 146.5       211.5 / 211.1
largest delay step (ps)                1.54 / 3.52         1.94 / 5.08         1.33 / 2.08
delay range (UI)                       2.40 / 2.71         3.33 / 3.82         1.83 / 2.03
margin, worse judged part, model (mV)  19.7 / 32.5         29.5 / 27.2         34.9 / 35.0
margin, worse judged part, model (UI)  0.077 / 0.173       0.175 / 0.146       0.203 / 0.209
energy (pJ a bit)                      0.585 / 0.611       0.506 / 0.528       0.727 / 0.744
=====================================  ==================  ==================  ==================

The delay line moves most: its largest step grows 2.6 times at ss, to 5.08 ps against the
6 ps row. At ss the time margin falls to 0.146 UI, below the 0.15 UI that the stretch row
wires_margin_time asks, and the voltage margin stays above 20 mV.

Limits not met
--------------

Every figure that misses its limit or the plan's budget stands in ``signoff/pending`` with its
reason. Of the specification's rows, only the pad eye at ss misses. The project's own rows,
the judged strobe parts on transistors at their trained codes, the trained codes' checks,
the margins over a tracked temperature crossing at ss, the update time and the impedance after
the move and ZQ again, are met at every corner in the CI run of faa3201. The judged parts
realised on transistors where the crossing leaves them keep more odd timing than a trim and a
delay step at ss, which no row judges (``signoff/pending``).
