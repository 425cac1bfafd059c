Logic
=====

The control logic of the slice runs on the 500 MHz word clock ``wclk`` (2 ns a cycle). The
2 GHz ``qclk`` drives the gearboxes and ``rclk`` from the retimer writes the read FIFO.
``dq_ctrl_top`` joins a bring-up sequencer, the ZQ calibration loop, read training of the
byte, the read gate and FIFO, an APB register block and the PRBS7 data path of the one
transistor lane. Every module is synthesisable SystemVerilog, one module a file in
``logic/``, and Yosys reads them through ``read_slang``.

============== ===================================================================
module         function
============== ===================================================================
dq_ctrl_top    top level, reset synchroniser, code override, mission write window
bringup        reset, supply-good wait, ZQ, read training, mission, with time-outs
zq_loop        pull-down and pull-up code search, vote, confirmation, ZQ stop
rd_train       strobe delay, per-bit VREF, duty-cycle trim and read word alignment on the
               known bursts
pass_run       best unbroken passing run of a sweep, its start, length and tag
rd_gate        ``rd_en`` and ``odt_en`` around each read burst
rd_fifo        read FIFO from ``rclk`` to ``qclk``, pointers held while ``rd_en`` is low
track_ctrl     timer, requests and supply steps for tracking updates in mission, bus hold
apb_regs       control, override, status and readback registers
prbs7_gen      PRBS7 (x^7 + x^6 + 1) words, bit 0 first in time, seedable
prbs7_chk      self-synchronising checker, locks after one clean word, counts errors
               and bits
tx_gearbox     16:4 from ``wclk`` words to ``qclk`` nibbles, nibble 0 first
rx_gearbox     4:16 from nibbles to words, with a bit slip of 0 to 15
============== ===================================================================

``rst_n`` is asynchronous and active low. Its release is synchronised to ``wclk``, and the
data-path modules take the synchronised reset as their own active-high ``rst``.

Bring-up
--------

After reset the sequencer runs the whole bring-up by itself. It waits for ``supply_good``,
runs ZQ calibration, trains the read path and enters mission. Every state that waits on
the analog side has a time-out counted in ``wclk`` cycles, and each time-out sets its own
flag and stops the sequencer in ``halt``.

======== ===== ========================= ====================================
state    code  leaves when               time-out (parameter, default)
======== ===== ========================= ====================================
reset    0     16 cycles have passed     none, fixed wait (``RESET_CYCLES``)
supply   1     ``supply_good`` is high   ``SUPPLY_TIMEOUT``, 25000 (50 µs)
zq       2     ``zq_loop`` is done       ``ZQ_TIMEOUT``, 2500 (5 µs), restarted by a ZQ stop
train    3     ``rd_train`` is done      ``TRAIN_TIMEOUT``, 50000 (100 µs)
mission  4     a register command        none
halt     5     a register command        none
======== ===== ========================= ====================================

In mission or halt, a ZQ command reruns calibration and a training command reruns
training. In mission the update timer also reruns ZQ calibration without leaving mission
(see "Updates in mission"). A ZQ command from mission returns to mission with the training kept, and one
from halt continues into training. A ZQ command also clears ``zq_timeout`` and the loop's
three flags, so the status describes the last calibration. The ``CYCLES`` register counts
the cycles from reset release to the first entry to mission, and the training time is
that count times 2 ns.

ZQ calibration
--------------

``zq_loop`` first searches the pull-down code of the replica against RZQ, then the
pull-up code against the replica pull-down at the code just found. Both are 7-bit binary
searches for the last code on the weak side of the comparison level. A larger code is a
stronger leg in both modes, so the comparator's ``up`` means too weak in pd mode and
strong enough in pu mode.

Each comparison waits 8 cycles for the replica to settle after a code change, then clocks
the comparator 5 times and takes the majority of the 5 ``up`` decisions. ``zq_clk`` is
high for one cycle and ``zq_up`` is sampled two cycles after its rising edge, so the
comparator must hold its decision until the next ``zq_clk``. A search that ends at code
``c`` is confirmed at ``c-1`` (must be weak) and ``c+2`` (must be strong). These codes sit
1.5 codes either side of the crossing, so a code that lies on the level within the
comparator noise cannot fail the confirmation.

A failed confirmation sets ``zq_confirm_miss`` and a search that ends at code 0, 126 or
127 sets ``zq_no_crossing``. In both cases the whole calibration restarts from the pd
search, until it succeeds or the ZQ time-out stops it. A missing RZQ therefore ends with
both ``zq_no_crossing`` and ``zq_timeout``.

``vddq_changing`` (ZQ stop) is synchronised with two flops. While it is high, the loop
drops its search and stops clocking the comparator. Once VDDQ has been quiet for 500
cycles (1 µs) the whole calibration restarts from the pd search. The bring-up holds its
ZQ timer at zero while the loop is paused, so the 2500-cycle time-out restarts with the
calibration and a pause late in a calibration cannot cut the restart short.

The pause time-out counts every paused cycle since the ZQ command, including the quiet
wait. When the pauses add up to ``PAUSE_TIMEOUT`` (10000 cycles, 20 µs), the loop sets
``zq_pause_timeout`` and ends the calibration. One pause that never ends stops there, and
so does a VDDQ that keeps changing before a calibration can finish. Each pause lasts at
least 500 cycles, so at most 20 calibrations can be interrupted, and a ZQ command leaves
``zq`` within 20 ZQ time-outs and the pause time-out, 60000 cycles (120 µs).

The driver and termination keep the last confirmed pair (64/64 after reset). A new pair
waits until no read or write burst is in progress and no tracking update is under way, and
is then applied to ``pu_code`` and ``pd_code`` in one cycle. A calibration that fails or is
stopped leaves the pair as it was.

Read training
-------------

``rd_train`` trains one byte strobe delay code (``n = 16·coarse + fine``, 0 to 255), a
VREF code for each of the eight DQ bits (0 to 127 over 0.1 to 0.4 VDDQ), the trim code of
the duty-cycle corrector (-31 to +31) and the bit slip of the read words. It runs these
sweeps:

1. A delay sweep over all 256 codes with every VREF at code 64, which is VDDQ/4. A code
   passes when all eight bits return their burst without an error.
2. A VREF sweep over all 128 codes at that delay. Each bit keeps its own passing codes.
3. A second delay sweep at the trained VREF codes over the codes within 88 of the delay
   found so far. It sets the delay and measures the timing of ``clk_o`` against ``clk_e``.
4. Up to two more such sweeps, each after a move of the trim (see "Duty-cycle trim"). The
   last delay sweep sets the final delay.
5. When the window reaches code 0 or code 255, a last sweep of the byte over all 256 codes
   at the trained VREF codes and trim (see "Bands cut at both ends of the range").

Each sweep centres on the middle of its best unbroken run of passing codes, and of two
middle codes the lower one is used. A run is bounded when a failing code was seen at both
of its ends. A run that opens at the sweep's first code, or is still open at its last, is
cut, and its middle is not the eye's. The best run is chosen by length, with a cut run
counted at half its length, so a bounded run is taken unless it is shorter than half the
longest cut run. Noise at the far edge of a cut run often passes a lone code or two beyond
a failing one, and such a fragment must not be taken for an eye. Of two runs that count
alike the first is kept, and when both kinds count alike the bounded one is kept. A cut run
is therefore taken only when the sweep holds no bounded run of comparable length. The
sweep's first code is 0 for the first delay sweep and the VREF sweep, and the window's
first code for the later delay sweeps. The longest run is used instead of a fixed fraction
of a UI because the delay range holds more than one UI (up to two failing bands at ff),
and the logic does not know how many codes make a UI.

Bands cut at both ends of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay range holds 2.4 UI, so one eye can show as two bands, one cut by code 0 and one
cut by code 255. Which of the two is longer can change between VREF code 64 and the trained
VREF codes, and with the trim. The first sweep picks its band at VREF code 64 and trim 0,
and the later sweeps see only their window. When that window reaches an end of the range,
the byte is swept once more over all 256 codes after the last trim move. If the middle of
the best run lies inside the window, the delay of the window is kept. If it lies outside,
the delay moves there and one more trim sweep reads the window around it, which moves the
trim only by more than one step, as a second move does. A sweep after that move sets the
delay. The run is chosen by the same rule as in every sweep, so a bounded band outside the
window is also taken over a cut band inside it.

A window clear of both ends cannot hold a cut band, and such a byte is not swept again. In
the normal cases on the model files the window reaches code 0 at tt and neither end at ss
and ff (delay codes near 36, 112 and 106).

When the first delay sweep finds no passing code, VREF steps outward from code 64 by 16
codes, alternating up and down (80, 48, 96, 32, 112, 16, 127, 0), and the delay sweep
is repeated at each step. When both ends have been tried, or when a later sweep finds no
passing code for a bit, ``no_eye`` is set and training stops.

A training read raises ``trn_req`` for one cycle with the codes already applied and
``trn_burst`` held for the whole read (0 for the training burst, 1 for the trim burst). The
analog side returns three ``trn_valid`` cycles of ``trn_data``, whose bits ``16·b`` to
``16·b + 15`` hold one read word of DQ bit ``b``, bit 0 first in time. The read path
delays the 32-bit burst by a slip of 0 to 15 bits in these 48 bits, and the idle bus
around the burst reads low. The logic compares the burst with the known one of each bit
at the slip. It waits 4 cycles after a delay code change and 16 cycles (32 ns) after a
VREF code change, because the VREF DAC settles to half a step within 30 ns.

Training bursts
~~~~~~~~~~~~~~~

A read returns one of two bursts on each DQ bit, the training burst or the trim burst, as
``trn_burst`` asks. The trim burst is the training burst one bit earlier with a one after
it. ``rd_train`` derives it from the training burst, and the link model uses the same
definitions (``training_burst(bit, burst)``). In the hex value, bit 0 (first in time) is
the least significant bit.

======= ============== =============== ==============================
DQ bits burst          word            bits in time order
======= ============== =============== ==============================
even    training       ``BFFF_FFFD``   1, 0, 28 ones, 0, 1
odd     training       ``DFFF_FFFD``   1, 0, 27 ones, 0, 1, 1
even    trim           ``DFFF_FFFE``   0, 28 ones, 0, 1, 1
odd     trim           ``EFFF_FFFE``   0, 27 ones, 0, 1, 1, 1
======= ============== =============== ==============================

Every sweep uses the training bursts, which are built for the VREF sweep. The trim burst
serves only the trim measurement. The read pulse has no negative cursor and a
long positive tail, so the lowest one is a lone one after a run of zeros and the highest
zero is a lone zero after a run of ones, followed by a one for the pre-cursor. The
opening one follows the idle bus. The lone zero follows the longest run of ones that a
32-bit burst can hold. Odd bits place their lone zero one bit earlier, so that a victim's
neighbours are high during its lone zero, which is their worst case for it, and do not
switch in the same direction as the victim around that zero.

These bursts replace 32 bits of PRBS7 a bit (seeds ``0x7F`` to ``0x70``). With PRBS7 the
lowest one came within 1 to 8 mV of the peak-distortion worst one at ss, but the highest
zero sat 22 to 31 mV below the worst zero, because PRBS7 holds only short runs. The VREF
sweep then centred about 10 codes below the middle of the 1e-12 contour. The table gives
the link model's margins at the trained point, with the model files of the transistors
from the CI run and seed 1. These are model figures.

====== ============================= ============================= ==============
corner PRBS7 bursts                  run bursts                    best point
====== ============================= ============================= ==============
tt     -11.6 mV, closed (VREF 44-50) -2.8 mV, -0.019 UI (53-57)    2.6 mV
ss     -29.2 mV, closed (VREF 44-51) -24.2 mV, closed (52-59)      -14.1 mV
ff     -7.6 mV, closed (VREF 45-50)  2.0 mV, 0.011 UI (52-58)      6.1 mV
====== ============================= ============================= ==============

Two effects remain at ss. The tail after 31 UI, which no 32-bit burst can hold, adds
about 10 mV to the worst zero, so VREF still trains 1 to 3 codes low. The second delay
sweep centres the time opening at the trained VREF, while the best point takes the
widest vertical opening. At ss the two lie about 4 ps apart, which costs about 6 mV.

Duty-cycle trim
~~~~~~~~~~~~~~~

The corrector sits ahead of the split into ``clk_e`` and ``clk_o``. A positive trim code
lengthens the high time of its output, which moves ``clk_o`` later against ``clk_e``. The
code goes to the analog side as ``dcc_sgn`` (1 for a negative code) and ``dcc_mag[4:0]``
(its magnitude), and it is 0 after reset.

The retimer's nibbles run even, odd, even, odd from the start of each read word, so the
bits of a read word alternate between the ``clk_e`` and ``clk_o`` samplers, starting with
``clk_e``. Burst bit j lands ``slip + j`` bits into the words. It is therefore decided by
``clk_e`` when ``slip + j`` is even and by ``clk_o`` when it is odd, and an odd slip swaps
the two sets.

The trim is measured on each bit's two lone zeros, bit 30 (even DQ bits) or 29 (odd DQ
bits) of the training burst and the bit before it in the trim burst. The two sit one bit
apart in the words, so one is a ``clk_e`` decision and the other a ``clk_o`` decision at
either slip, and both follow the same run of ones with the neighbours high. Each sweep
that can still move the trim reads its codes twice, first all of them with the training
burst and then all of them with the trim burst. The sweep covers the codes within 88 of the
delay trained so far, which keeps out the lone zero's next passing run two UI away on the
same sampler. The byte's run is taken over the same codes in the first pass, so the delay
cannot move to a band that the lone zeros were not measured in. With ``clk_o`` late by d,
each bit's ``clk_o`` run sits d/step codes below its ``clk_e`` run.

Nine ``pass_run`` trackers serve every sweep. One keeps the byte's run over delay. The
other eight keep each bit's run over VREF in the VREF sweep, and each bit's lone-zero run in
each pass of a trim sweep, starting again for the second pass. A tracker holds the start,
length and kind of its best run and no adder. After each pass the logic reads the trackers
one a cycle through one adder (state ``GATHER``), as the lower middle code (start plus half
the length less one) or, for a lone zero, as the doubled middle (start plus end), which keeps
its half code.

At the end of each such sweep the logic has S, the sum over the eight bits of each bit's
``clk_e`` run middle less its ``clk_o`` run middle, each counted in half codes. It adds the
first pass's middles into S with their signs as it reads them, and the second pass's with
the opposite signs. The trim moves by round(S · R / 512) steps against the sign of S,
where R is the ratio of trim steps to a delay step in 1/32 (``TRIM`` register, 43 after reset, which is
1.34: the strobe sweeps of the resized corrector give 1.34, 1.43 and 1.28 at tt, ss and ff). Halves round away from zero, and the result is clamped to -31 and +31. The first
move is made whenever it is not zero, and a second one only when more than one trim step
remains. The sweep after a second move reads the training burst alone, because no further
move can follow. A trim that ends at -31 or +31 sets ``trim_limit``, and training still
completes. When a lone zero has no passing code in a sweep that reads both bursts,
``no_eye`` is set and training stops. The product S · R is taken by shift and add, one bit
of R a cycle from the top, in ``TRIM_SCALE`` (8 cycles), and ``TRIM_MOVE`` takes the move
from the registered product, so that no path of the word clock holds the whole sum and
product (``doc/flow.rst``).

Two earlier measurements were biased by the burst. Runs over all the ``clk_e`` bits of a
burst against all its ``clk_o`` bits lay 4 to 9 codes apart with no timing error at all,
because the two sets held different bits (see "Duty-cycle trim biased by the burst"). The
lone zeros of the even DQ bits against those of the odd DQ bits left clk_o 0.5 to 2.6 ps
early, because the two sets had different neighbours and different samplers (see
"Duty-cycle trim left off by the burst and the samplers"). Each bit's own pair removes
the neighbours' term and leaves the difference of its two samplers' offsets.

The final delay is the middle of the byte's passing run in the last sweep. The mean of the
eight lone-zero middles was tried instead. On the model files of the transistors, with a
trim table of 0.55, 0.75 and 0.45 ps a code at tt, ss and ff, and on the synthetic models, with
the nominal and the worst part at each corner, it lay 1 to 7 codes earlier and gave less
margin in all 12 cases (for example 5.8 mV and 0.056 UI against 9.6 mV and 0.112 UI for the
nominal part at ss, with VREF at ``best_point`` and the trim that cancels the odd timing).

Word alignment
~~~~~~~~~~~~~~

The slip is found in the first delay sweep. In that sweep each read is compared at its own
guessed slip. Every burst opens with a one after the idle bus, so the position of the first
one in bit 0's first word is the slip. A burst that matches at one slip matches at no
other. Each run of the byte carries the slip of the read that opened it, and at the end of
the sweep the slip of the run taken is fixed and ``slip_found`` is set. Every later read
of the training is compared at that slip.

The slip is not fixed at the first passing read, because the band that passes first may be
cut by code 0. In the transistor lane the next band, one UI later in delay, passes at the
next slip, and a slip fixed at code 0 would make it fail. With the slip held open, every
band of the first sweep passes at its own slip, and the band taken (see "Band choice and
tracking updates") keeps its slip.

When no read ever matches, ``slip_found`` stays low and the first sweep ends with
``no_eye`` after the outward VREF steps. A closed eye, a slip of 16 bits or more and a
high bit on the idle bus before the burst all end this way. ``no_eye`` with
``slip_found`` set means that a later sweep lost the eye.

Each training command searches again. The slip goes to ``rx_gearbox`` for mission reads
and reads back in ``CODES``. In the transistor lane a strobe delay one UI later moves every
bit one place in the read words, so at a fixed slip only one UI band of delay codes passes.
The link model does the same: each strobe edge decides the bit whose window it falls in, so
a strobe one UI later reads the burst one bit earlier.

Band choice and tracking updates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strobe path drifts with temperature and VDD after training, by 27 to 62 ps over the
datasheet's range. Between full trainings the top raises ``update``, and ``rd_train`` follows
the two failing edges of the trained run in small windows instead of sweeping again. For
that to work the run must lie where the drift cannot push it past an end of the range, so
the first delay sweep chooses its band with room to move.

In the first sweep the runs of each slip form a band, and each band is weighed by its best
run as ``pass_run`` weighs runs (a run cut by an end of the range counts half). The room of
a run is its distance in codes to the nearer end of the range, ``min(start, 255 - end)``.
The lowest band whose run has at least ``band_room`` codes of room is taken. When no band
has that much room, the band with the most room is taken, and of two alike the lower. A
band whose score is less than half of the band taken so far is passed over, and one whose
score is more than twice that replaces it, so that a band of noise fragments at a marginal
VREF code neither wins on its room nor keeps a real band out. The choice is made online as
each band ends, with one ``pass_run`` tracker that drops its best run (``regroup``) when a
read passes at a new slip.

The band next to the one taken gives the band spacing, one UI in codes, and the way the
slip goes from band to band. The start of the band above is used when there is one, and
otherwise the end of the band below. Adjacent bands must differ by one in slip, otherwise
no spacing is stored and an update cannot step bands.

The room is judged at the first sweep's VREF and trim, where the run is narrower than at
the trained codes. On the synthetic ss model the +3 sigma part's lowest band runs from code
34 at VREF code 64 and trim 0, which qualifies, and from code 21 at the trained codes.

Stored at the end of training
"""""""""""""""""""""""""""""

=============== ===========================================================================
register        contents
=============== ===========================================================================
edge_low        first failing code below the byte's run in the last trim sweep
edge_high       first failing code above that run
split_train     sum of the even DQ bits' doubled lone-zero centres less the odd DQ bits', from
                the training burst's pass of the last trim sweep
reach_low       most codes by which a lone zero's run reaches below the byte's run
reach_high      most codes by which a lone zero's run reaches above it
band_spacing    codes between the taken band and the next, with ``slip_rises`` and
                ``spacing_known``
=============== ===========================================================================

Every trim sweep reads the lone zeros of the training burst, also the sweep after a
second trim move, so the split always belongs to the final trim. ``trained`` is raised with
``done`` only when the final run is bounded in its sweep and every lone zero had a run.
A new training clears it.

Ports
"""""

=============== ===== =================================================================
port            dir   function
=============== ===== =================================================================
update          in    one-cycle request for an update, taken only when trained and idle
restart         in    during an update, drop what the windows read so far and sweep again
edge_window     in    E, codes swept on each side of each stored edge (8 bits)
band_room       in    M, codes of room a band's run needs on either side (8 bits)
trained         out   edges are stored and updates are possible
tracking        out   an update is under way (``busy`` is high too)
update_done     out   one cycle, the update ended and its codes are in place
track_lost      out   one cycle, an edge lay outside its window and nothing was changed
band_step       out   one cycle with ``update_done``, the update moved to the next band
=============== ===== =================================================================

Update sequence
"""""""""""""""

An update reads two windows with the training burst at the trained slip, VREF codes and
trim. The lower window runs from ``edge_low - E - reach_low`` to ``edge_low + E`` and the
upper one from ``edge_high - E`` to ``edge_high + E + reach_high``, both clamped to the
range. The reach widens each window so that it holds the lone zeros' edges. On the model
files, at the codes that the logic bench trains, the lone zeros' runs reach 19 to 24 codes
below the byte's and 9 to 11 above it.

=========== ===========================================================================
state       action
=========== ===========================================================================
TRACK_START set the lower window's first code and clear the window results
SETTLE      then REQUEST, PRIME and COLLECT, read one code as in training, 18 cycles a
            code with the bench's read latency
EVALUATE    take the code's result, go to the next code, to the upper window after the
            lower one's last code, or to TRACK_END, or back to TRACK_START on a restart
TRACK_END   check the edges, set track_lost and end, or load the split's change
TRIM_SCALE  multiply the change by the ratio, 8 cycles
TRIM_MOVE   move the delay, the edges, the trim and the slip, raise ``update_done``
=========== ===========================================================================

The new lower edge is the last failing code of the lower window, and it must lie within E
of ``edge_low`` with the window's last code passing. The new upper edge is the first failing
code of the upper window, within E of ``edge_high``, with the window's first code passing.
Every lone zero must fail at the lower window's first code and at the upper window's last
code, and pass at the other two ends. Otherwise the update raises ``track_lost`` and changes
nothing, and the top starts a full training. The delay moves to the lower middle of the new
edges, ``(low + high) / 2``, and the new edges are stored.

The change of odd timing is read from the same reads. At each code the number of even DQ
bits whose lone zero passes, less that of odd DQ bits, is subtracted in the lower window and
added in the upper one. With every lone-zero edge inside its windows that sum equals the
split of doubled centres that ``split_train`` holds, so the difference is the split's change
since training. At an even slip the even DQ bits' lone zeros fall on ``clk_e``, and at an odd
slip on ``clk_o``, so the change is negated at an odd slip. One pass holds four bits a sampler
where the trim sweep's two passes hold eight pairs, so the change is doubled onto the two
passes' scale and goes through ``TRIM_SCALE`` and ``TRIM_MOVE`` as in training. The trim moves
by round(2 · change · R / 512) steps against the sign of the change (R in 1/32), clamped to
±31 with ``trim_limit``. No trim sweep is made.

When the new lower edge lies within ``E + reach_low`` of code 0, or the upper one within
``E + reach_high`` of code 255, the next update's window would pass the end of the range, and
the update steps to the band one UI away. The delay and both edges move by the band spacing
toward the middle of the range, the slip changes by one in the direction that the first
sweep saw, and ``band_step`` is raised with ``update_done``. The step is made only when the
spacing is known, the slip stays within 0 to 15 and the stepped windows fit the range. The
trim is kept. After a step to a slip of the other parity the updates aim at the odd timing
that training left with its sign turned, so they can end off by twice that residual, about
a trim step.

``restart`` is held until the read in flight has been taken, at ``EVALUATE``, ``TRACK_END``
or ``TRIM_MOVE``, and then the sweep starts again from the lower window. Codes change only in
those states, between reads. ``abort`` ends an update without a pulse.

An update reads ``2 · (2E + 1) + reach_low + reach_high`` codes at 18 cycles each and takes
11 cycles more. In ``tb_rd_train_track.sv`` with E = 4 and reaches of 12 and 3 codes it reads
33 codes in 606 cycles (1.21 µs), and a restart after 10 reads adds 181 cycles. With the
model files' reaches an update at E = 4 reads 48 to 51 codes in about 880 to 930 cycles
(1.8 to 1.9 µs).

The band choice and the update add 133 flip-flops to read training, which synthesises to
about 7650 generic cells with its trackers flattened, against 5090 before.

``tests/test_logicbench.py`` runs ``rd_train`` in ``logic/tb/tb_rd_train_track.sv`` on ideal
bursts in up to three bands, each lone zero passing 12 codes below and 3 above the byte and
its ``clk_o`` runs moved by the odd timing, with 1.83 ps a delay step and 0.75 ps a trim step.
Training must store edges 94 and 166, a spacing of 107 codes and reaches of 12 and 3. An
update after a move of 3 codes must recentre on 127 with edges 91 and 163. clk_o 3.66 ps later
must move the trim from -7 to -12 at an even and an odd slip, where a copy without the
doubling ends on -9 and one that keeps the groups at an odd slip on -2. A run that drops 3
codes an update must step up a band at the eighth update, to slip 3 or 4 as the bands'
slips go, and one that rises must step down. A move of 7 codes either way must be lost with
every code kept, and a restart after 10 reads must follow the run to where it then lies.
The word driver checks the band choice: the lowest band with room, also over a longer band
above, the band with the most room in either order when none has room, and a band of
fragments in either order. A copy that ignores the room must train in the first band.

Read gate and FIFO
------------------

A read command (a training read or a mission ``rd_cmd``) starts ``rd_gate``. ``rd_en``
rises 6 cycles later, inside the static preamble, and stays high for one preamble
cycle, the burst (2 cycles for a training burst, 8 for a mission burst) and 2 postamble
cycles. ``odt_en`` is high one cycle either side of ``rd_en``, and ``ctle_en`` of
``dq_ctrl_top`` follows ``odt_en``, so the read equaliser is on from the turnaround and its
outputs settle in the static preamble. While ``rd_en`` is low
the retimer's divider is held in reset and ``rclk`` is stopped, so ``rd_en`` clears the
FIFO's write pointer directly. The read side runs on ``qclk``, which shares its source
with ``wclk``, and passes nibbles to ``rx_gearbox`` and ``prbs7_chk``.

Updates in mission
------------------

Training sets the sampling point at the temperature and supplies where it ran. In mission
``rd_train`` follows the drift with tracking updates, each a short sweep around the two
stored failing edges of the trained run (``edge_window`` E and ``band_room`` M from the
``WINDOW`` register). ``track_ctrl`` decides when an update runs, keeps the bus free of
mission traffic while it runs, and reruns ZQ calibration on the same timer.

An update is requested in four ways:

- by the interval timer, every ``INTERVAL`` units of 16384 cycles (32.768 µs) in mission,
  3052 units (100 ms) after reset,
- by a one-cycle pulse on ``track_req``,
- by writing 1 to bit 0 of ``TRACK``,
- by a supply step, one cycle on ``supply_step`` when the controller commands a VDD or
  VDDQ step.

The timer counts from the entry to mission and starts again at each tick. An interval of 0
stops it, and a new interval takes effect at the next unit. Requests collect into one
pending update. They are dropped outside mission, while training has not finished, with the
code override on, or with tracking disabled (``TRACK`` bit 1, set after reset). An update
does not start while a ZQ calibration runs, while ``vddq_changing`` is high, or while a step
waits for its supply, so a timer update follows the ZQ rerun of its tick.

Bus hold
~~~~~~~~

Once an update may start, ``bus_hold`` rises and no new mission read or write is taken.
The update waits until the read gate and the write window are idle, then ``update`` is
raised to ``rd_train`` for one cycle. ``bus_hold`` falls in the cycle after
``update_done`` or ``track_lost``. On an idle bus ``bus_hold`` rises two cycles after a
``track_req`` pulse and ``update`` follows one cycle later. An update that ends in the
cycle after its request holds the bus for 3 cycles. A mission read in flight adds up to 19
cycles and a write window up to 12. ``rd_train`` changes its codes only between its own
reads, so every code of the update is applied with ``rd_en``, ``odt_en`` and ``oe`` low.

A mission command given while ``bus_hold`` is high is kept and served when the hold
drops. One read and one write can be kept, and a kept read is served before a kept write.
A second command of a kind already kept is merged with it and sets ``command_lost`` in
``STATUS``, so you must give at most one read and one write while ``bus_hold`` is high. A
command held high through the hold counts as one. As before, ``rd_cmd`` and ``wr_cmd`` are
taken only in a cycle where the read gate and the write window are idle, and a command
outside a hold that finds them busy is not kept.

ZQ and training commands written during an update wait until it ends. A training command
then retrains the byte, and a ZQ command reruns calibration with the updated codes kept.

Supply steps
~~~~~~~~~~~~

A step moves the strobe path by 20 to 34 ps, so mission reads wait from the
``supply_step`` pulse until the update that follows it has ended. Writes go on. That update
starts only when ``supply_settled`` has been high for 500 cycles (1 µs, the quiet time of
ZQ calibration) since the step. ``supply_settled`` is synchronised inside and is read only
from the step onwards, so it must be low within 500 cycles of the step unless the step has
already settled. A further step before its update starts the wait again. When the quiet time
ends, ZQ calibration runs again first, because the driver's pull-up legs follow VDD (48.5 ohm
at ff after a 5 % step down with the codes held, ``doc/drift.rst``), and the update starts
once the new pair is in place. No update starts in the cycle of a ZQ tick.

A step during an update pulses ``restart`` to ``rd_train``, which drops what the window has
read and sweeps again, and the reads then wait for one more update after the new step has
settled. ``vddq_changing`` pulses ``restart`` when it rises and again when it falls, so
that the sweep that lands its codes reads a still VDDQ. ZQ calibration must pause while a
supply changes, or the termination moves under it ("LPDDR5 Training: a complete
walk-through from ZQ calibration to command-bus tuning", section 6). With tracking disabled
or the code override on, a step neither holds reads nor starts an update.

ZQ in mission
~~~~~~~~~~~~~

Each tick of the timer also reruns ZQ calibration, whether tracking is enabled or not. The
sequencer stays in mission and mission traffic goes on, because the new pair lands only
between bursts. The rerun has the ZQ time-out of the bring-up, held at zero during a pause,
and the pause time-out of ``zq_loop``. A time-out or a pause time-out sets
``zq_mission_fail``, stops the rerun and keeps the last pair. The byte stays in mission.
The loop's own flags ([11] to [13]) describe the rerun, as after a ZQ command. A ZQ
command during a rerun stops it and starts its own calibration. At bring-up a ZQ failure
still halts the sequencer.

End of an update
~~~~~~~~~~~~~~~~

An update ends in one of three ways:

============== =================================================================================
end            action
============== =================================================================================
update_done    codes in place, hold released
track_lost     an edge lay outside its window and nothing was changed: hold released, full
               training started as a training command does, ``track_lost`` set
time-out       no end within 25000 cycles (50 µs) of the update or its last restart: ``rd_train``
               aborted, hold released, full training started, ``update_timeout`` set
============== =================================================================================

The four tracking flags ([18] to [21]) are held until you write 1 to bit 2 of ``TRACK``.

Ports of dq_ctrl_top
--------------------

=================== ===== ====== ==========================================================
port                dir   width  function
=================== ===== ====== ==========================================================
wclk                in    1      500 MHz word clock
qclk                in    1      2 GHz nibble clock, rising with ``wclk``
rclk                in    1      read nibble clock from the retimer
rst_n               in    1      asynchronous reset, active low
supply_good         in    1      supplies are up (synchronised inside)
vddq_changing       in    1      ZQ stop (synchronised inside)
psel, penable       in    1      APB select and enable
pwrite              in    1      APB write
paddr               in    8      APB byte address
pwdata              in    32     APB write data
prdata              out   32     APB read data
pready              out   1      always high
pslverr             out   1      access to an unknown address
pu_code, pd_code    out   7      driver and termination codes
zq_pu_code          out   7      replica pull-up code (64 outside pu mode)
zq_pd_code          out   7      replica pull-down code
zq_mode             out   1      0 for pd mode (against RZQ), 1 for pu mode
zq_clk              out   1      comparator clock, one cycle high
zq_up               in    1      comparator output, held until the next ``zq_clk``
vref_codes          out   56     VREF code of bit ``b`` in bits ``7·b`` to ``7·b + 6``
delay_code          out   8      strobe delay code
dcc_sgn             out   1      sign of the duty-cycle trim, 1 when negative
dcc_mag             out   5      magnitude of the duty-cycle trim
rd_en               out   1      strobe gate
odt_en              out   1      termination enable
ctle_en             out   1      read equaliser enable, high with ``odt_en`` for a read
ctle_boost          out   2      read equaliser boost code, from the ``BOOST`` register
oe                  out   1      driver enable for a write burst
trn_req             out   1      training read request, one cycle
trn_burst           out   1      burst of the read, 0 for the training burst, 1 for the trim burst
trn_valid           in    1      a read word of a training burst is on ``trn_data``
trn_data            in    128    16 received bits of each DQ bit, three words a burst
wr_cmd, rd_cmd      in    1      mission write and read commands
track_req           in    1      tracking update request, one cycle
supply_step         in    1      the controller commands a supply step, one cycle
supply_settled      in    1      the stepped supply has settled (synchronised inside)
bus_hold            out   1      an update holds the bus, mission commands are kept
tx_valid, tx_nibble out   1, 4   nibbles to the serialiser
rx_nibble           in    4      nibbles from the retimer on ``rclk``
mission             out   1      the sequencer is in mission
state_code          out   3      sequencer state
=================== ===== ====== ==========================================================

Registers
---------

Every register is 32 bits wide at a word address. Codes in the VREF registers sit one a
byte, bit ``b`` (or ``b - 4``) in byte ``b``.

======= =================== ==== =================================================================
address name                type contents
======= =================== ==== =================================================================
0x00    CONTROL             rw   [0] ZQ command, [1] training command (both write 1, read 0),
                                 [2] mission enable (reset 1), [3] code override enable,
                                 [7:4] override bit slip of the read gearbox
0x04    OVERRIDE_ZQ         rw   [6:0] pull-up, [14:8] pull-down code (reset 64)
0x08    OVERRIDE_DELAY      rw   [7:0] delay code (reset 0)
0x0C    OVERRIDE_VREF_0     rw   VREF codes of bits 0 to 3 (reset 64)
0x10    OVERRIDE_VREF_1     rw   VREF codes of bits 4 to 7 (reset 64)
0x14    STATUS              ro   [2:0] state, [4] ZQ done, [5] training done, [6] mission,
                                 [8] supply time-out, [9] ZQ time-out, [10] training time-out,
                                 [11] ZQ no crossing, [12] ZQ confirmation miss,
                                 [13] ZQ pause time-out, [14] no eye, [15] PRBS checker locked,
                                 [16] read slip found, [17] trim at an end of its range,
                                 [18] track lost, [19] ZQ failed in mission,
                                 [20] update time-out, [21] mission command lost,
                                 [22] ``bus_hold``, [23] update under way,
                                 [24] reads wait for a supply step
0x18    CODES               ro   [6:0] ``pu_code``, [14:8] ``pd_code``, [23:16] ``delay_code``,
                                 [27:24] read slip
0x1C    VREF_0              ro   applied VREF codes of bits 0 to 3
0x20    VREF_1              ro   applied VREF codes of bits 4 to 7
0x24    PRBS_ERRORS         ro   errors counted by the checker
0x28    PRBS_BITS           ro   bits counted by the checker
0x2C    CYCLES              ro   cycles from reset release to the first mission
0x30    TRIM                rw   [5:0] duty-cycle trim, two's complement (reset 0),
                                 [15:8] trim steps a delay step in 1/32 (reset 43)
0x34    BOOST               rw   [1:0] read equaliser boost code (reset 2)
0x40    TRACK               rw   [0] update request (write 1, read 0), [1] tracking enable
                                 (reset 1), [2] clear flags [18] to [21] (write 1, read 0)
0x44    INTERVAL            rw   [15:0] update and ZQ interval in units of 16384 cycles
                                 (reset 3052, 100 ms), 0 stops the timer
0x48    WINDOW              rw   [7:0] edge window E (reset 4), [15:8] band room M (reset 34),
                                 in delay codes
======= =================== ==== =================================================================

Addresses 0x38 and 0x3C are not mapped. The ZQ flags ([9] and [11] to [13]) clear when a
ZQ command or a rerun starts a calibration, and the slip found clears when training starts.
The tracking flags ([18] to [21]) clear with bit 2 of ``TRACK``. The other flags are held
until reset.
With the override enabled, the analog side and the read gearbox get the override values
and the readback registers show them. The trim is not overridden. A write to ``TRIM`` sets
the ratio at once and the trim code only while training is off (-32 is taken as -31), and
a read returns the trim in use. Training starts from the trim in use, so a retraining
corrects what is left.

``BOOST`` drives ``ctle_boost`` directly. Its reset code 2 is the one set for the bench
channel (``BOOST_DEFAULT`` in ``apb_regs``). Training does not sweep it, and neither training
nor ZQ calibration writes it, so only you change it.

Running the logic bench
-----------------------

``python3 -m dqslice.logicbench`` runs the Icarus reset test and every cocotb case,
prints one line per case and ends with ``failures = N`` and ``tests = N``. A case that
could not run counts as a failure, and the command exits non-zero when a simulation could
not run. A case that fails and is listed in ``EXPECTED_MISSES`` with its reason is printed
as a miss and not counted. Add ``--case NAME`` to run some cases alone. The bench needs
cocotb 2.1 and Icarus Verilog 13, and it printed a CPU time of 163 s at commit 75a1a95.

The cocotb bench plays the analog side with the link model's ``Answers``: a comparator
decision for each ``zq_clk`` and the three read words of ``training_stream`` for each
``trn_req``, 8 cycles after the request, of the burst that ``trn_burst`` selects and at the
trim that ``dcc_sgn`` and ``dcc_mag`` give. ``read_slip`` (0 by default) sets the slip and ``part_duty_ps`` (0 by default) the
part's odd timing beyond the nominal. Each corner takes its model from
``dqslice/data/model_C.json``, or from the folder given with ``--models``. A missing file,
or one without the strobe's trim fields (``duty_code``, ``duty_dev_ps``, ``dcc_shift_ps``),
makes every case of its corner fail as not run.

============== ====== ======================================================================
case           corner checks
============== ====== ======================================================================
reset          none   no output is X or Z from three cycles into reset to 440 cycles after
normal         all    mission with no flag and the delay's slip found, ZQ codes within one
                      code of the model's crossing with the comparator offset, the delay in
                      a band that the first sweep takes at a band_room of 34 ± 2 codes,
                      delay and each VREF within 2 + 0.05·length codes of the middle of a
                      run within 3 codes of the longest of its band at the trained trim,
                      bounded unless no bounded run is half as long as the longest cut one.
                      The odd timing left is printed
missing_rzq    tt     halt with ``zq_timeout`` and ``zq_no_crossing``, codes stay at 64/64
zq_stop        tt     ZQ stop for 3000 cycles during the pu search: no comparator clock
                      and no code change in the pause, restart in pd mode at least 1 µs
                      after VDDQ settles, then a normal bring-up
zq_stop_long   tt     ZQ stop that never ends: halt with ``zq_pause_timeout`` alone
zq_stop_late   tt     six ZQ stops of 50 cycles, each after 40 pu decisions of its
                      calibration, the last after more than 2068 running cycles: each
                      checked as in ``zq_stop``, then normal
zq_rerun       tt, ss missing RZQ (tt) or a ZQ stop that never ends (ss) halts with its
                      flags, then the fault is removed and a ZQ command is written: normal
vref_offset    tt     eye raised by 45 mV, so code 64 finds no pass, VREF follows the eye
no_eye         tt     eye raised by 200 mV: halt with ``no_eye`` alone and no slip found
phases         all    training repeated with the eye moved by eighths of a UI, each centred
early_eye      tt     eye 40 ps early, so the band at slip 0 begins below delay code 0: normal,
                      the byte passes at code 0, and the delay is centred in a bounded run
zq_noise       ss     a pd code lies on the level, ten ZQ reruns without a flag
between_bursts tt     ZQ rerun under back-to-back reads, the new pair lands with ``rd_en``,
                      ``odt_en`` and ``oe`` low
loopback       tt     two mission bursts written and read back through the FIFO at the
                      trained slip, no errors, and one ``ctle_en`` window a read that rises
                      before ``rd_en``, falls after it, equals ``odt_en`` and is never high
                      with ``oe``
slip           all    read slip 3 (tt), 9 (ss) or 14 (ff): a normal bring-up that finds the
                      slip, then training from one seed and one trim at that slip and at
                      slip 1 or 0 (the same parity) ends on exactly the same codes
duty           all    parts 0 and ±``duty_dev_ps`` (tt, ff), or 0, +12, -12 ps and
                      ``duty_dev_ps`` (ss), each trained from trim 0: each normal, and the odd
                      timing left within one trim step and a delay step over the ratio
============== ====== ======================================================================

With the bench's read latency of 8 cycles, a delay code costs 18 cycles and a VREF code
30. The first delay sweep and the VREF sweep take about 8400 cycles and ZQ calibration
about 450. A sweep that can move the trim reads up to 177 codes twice, 36 cycles a code,
and the sweep after a second move reads them once. The logic bench at commit 75a1a95
(model figures, seed 1) brought the slice up in 18985 cycles (38.0 µs) at tt, where the trim
moved once, and in 23677 cycles (47.4 µs) at ss and ff, where it moved twice, which is the
longest path after an eye found at VREF code 64. The case with the most cycles took 30936
(61.9 µs), ``zq_rerun_pause`` at ss, whose count includes a 20 µs ZQ stop. Each outward
VREF step repeats the first delay sweep, about 4600 cycles (9.2 µs). An eye found only at
the last of the nine VREF codes would take about 61000 cycles of training, past the
50000-cycle time-out.

The sweep over all codes after the trim costs about 4600 cycles (9.2 µs), and a move of the
delay that it finds adds one more trim sweep of the new window. In the logic bench at commit
b09021d (model figures, seed 1) every tt case whose window reaches code 0 took about 4365
cycles more than before (``normal_tt`` 21449 cycles, 42.9 µs, against 17084), the ss and ff
cases took the same counts, and the case with the most cycles was still ``zq_rerun_pause``
at 30936. ``bringup`` of the +3 sigma part at tt on seed 1 moved the delay and took 27180
cycles (54.4 µs).

In the run at commit 75a1a95 every duty case at ss ends within its limit, with -0.66 to +1.24 ps of odd
timing left. ``duty_tt`` and ``duty_ff`` are listed misses. At tt the eye at the trained
VREF begins below delay code 0 at slip 0 (the byte passes from code 0 to about 61) and the
trim window holds no bounded run, so the lone zeros' runs cut by code 0 are taken and every
part ends 2.09 to 2.65 ps off (see "Duty-cycle trim left off by the burst and the samplers"
and "Training centred in a run cut by delay code 0"). At ff the +3 sigma part ends at -1.42
ps against a limit of 0.96 ps. Over seeds 2 to 6 the same cases at commit 75a1a95 and at
the commit before it (3e4fd09), whose trim sweeps read both bursts at each code, left the
same spread of odd timing, with each part's mean within 0.4 ps. Both missed every part at
tt, the +3 sigma part at ff in 5 and 4 of the 5 seeds, and the -3 sigma part at ff in one.

At commit b09021d the +3 sigma part at tt (seed 1) passes its delay check. Its first sweeps
train delay code 29 and trim -12 in the band cut by code 0, where the byte passes in a run
of 59 codes, and the last sweep finds the run of 66 codes cut by code 255 and moves the
delay to 222. The trim sweep there leaves the trim at -12 (ideal -14), so the move it
measured was one step or less. ``duty_tt`` still misses, now on the odd timing left:
+2.03 ps for the +3 sigma part against a limit of 1.93 ps and -3.84 ps for the -3 sigma part
(trim 18, ideal 22) against 1.84 ps. ``duty_ss`` and ``duty_ff`` pass with the same codes
as before.
The table gives the worst part (``duty_dev_ps``) of each corner trained by ``bringup`` on seed
1, with its margins at its trained codes and the odd timing left, for the earlier
measurement on the bursts of the even and odd DQ bits and for each bit's own lone zeros.
Both train the same VREF codes, because the trim burst is read only after the VREF sweep.

====== ========== ============================== ==============================
corner worst part even and odd DQ bits            each bit's own lone zeros
====== ========== ============================== ==============================
tt     -8.1 ps    3.6 mV, 0.003 UI (-8.51 ps)    8.2 mV, 0.070 UI (+0.73 ps)
ss     -13.3 ps   5.8 mV, 0.060 UI (-0.55 ps)    5.4 mV, 0.061 UI (+0.08 ps)
ff     -5.5 ps    9.0 mV, 0.063 UI (-0.81 ps)    9.2 mV, 0.069 UI (-0.35 ps)
====== ========== ============================== ==============================

At trim 0 the same parts have -0.3, -10.2 and 0.6 mV. On the synthetic models every duty
case ends within its limit, with -0.50 to +0.25 ps of odd timing left (``--models`` on
files written by ``synthetic(C).to_json``).

The blocks bench calls ``logicbench.bringup(model_file, folder, seed, part_duty_ps=p)`` for
one normal bring-up. It returns the ZQ, delay and VREF codes, the slip, the trim
(``dcc_code``), the cycle count and the flags. It trains the nominal part for the lane's
codes, and with p set to the model's ``duty_dev_ps`` the worst part for the margin rows.

The reset test is ``logic/tb/tb_top_reset.sv``, which also watches ``dcc_sgn``,
``dcc_mag``, ``ctle_en``, ``ctle_boost`` and ``bus_hold``, and a copy without the ``BOOST`` reset must fail
it.

``tests/test_logicbench.py`` runs the ``registers`` case of ``tests/cocotb/dq_ctrl_cases.py``
at tt. ``BOOST`` must read 2 after reset and after the bring-up, then 3, 0, 2 and 1 after
each write of that code with bits [31:2] set, with ``ctle_boost`` equal to the value read,
bits [31:2] read as 0 and no ``pslverr``. Address 0x38 must raise ``pslverr``. The last
code must stay through a retraining and a ZQ rerun. Copies of ``apb_regs`` with another
reset code, a lost write, a wrong readback, ``BOOST`` decoded as unknown, or a retraining
that restores the reset code must each fail the case, and a copy whose ``ctle_en`` follows
``rd_en`` must fail ``loopback``.

``tests/test_logicbench.py`` also runs ``rd_train`` alone in Icarus
(``logic/tb/tb_rd_train_words.sv``) on ideal bursts of both kinds at each of the 16 slips,
where the delay must train to 127 and every VREF to 63, a burst a whole word late, a burst
with a wrong bit, and a copy of ``rd_train`` that ignores the slip, which must fail. The
same driver passes reads only in up to three bands of delay codes, each at a slip of its
own. A band cut by code 0 followed by a bounded band at the next slip (or the one before)
must train in the bounded band at its slip, also when the cut band is longer. With no band
of 34 codes' room the band with the most room must be taken with its own slip, the lower of
two alike. Within a band a copy of ``pass_run`` that counts a cut run at its length must
train in the cut run.
Moved bands replace the bands for a bit whose VREF is off code 64, so a band can be
bounded at VREF code 64 and cut at the trained VREF. A band from code 3 to 70 that becomes
codes 0 to 58 and 190 to 255 must train to code 222, and a band from code 185 to 252 that
becomes codes 0 to 65 and 197 to 255 must train to code 32, each in 1134 reads. When the
longer cut band lies in the window the delay must stay there in 890 or 892 reads, a bounded
band outside the window must be taken, and a band clear of both ends must train in 738
reads, as without the last sweep. A copy without the last sweep must train the first case
to code 29.
``logic/tb/tb_rd_train_trim.sv`` answers with ideal bursts whose ``clk_o`` bits pass in a
window moved by the odd timing less the trim. Training must end on the trim that cancels
+5, -5, +12.5 and -12.5 ps at odd and even slips (1.83 ps a delay step, 0.75 ps a trim
step), on -3 at a ratio of 1.0, at the ends of the range with the flag, and within 25000
cycles. A copy that swaps the two samplers must move the wrong way, and one that takes the
trim burst's bit at the training burst's lone zero must find no odd timing.
``logic/tb/tb_rd_train_bursts.sv`` prints the burst words of ``rd_train``, and the test
holds them equal to the model's.

``tests/test_logic.py`` runs ``pass_run`` alone (``logic/tb/tb_pass_run.sv``) on strings of
passing and failing codes, after a sweep that the clear must drop. The run taken must be
the bounded one over a longer cut one at either end, the first of two equal runs, a cut run
over a bounded one shorter than half of it and not over one of exactly half, the longer of
two cut runs, and a cut run alone. A run that opens at the first code of a sweep that starts
at code 40 is cut. It also runs ``bringup`` and ``zq_loop`` alone in Icarus
(``logic/tb/tb_zq_restart.sv``), with a comparator that crosses at pd code 57 and pu code
49 and a training stand-in that ends after 10 cycles. Five ZQ stops late in the pu
confirmation, the last after running cycle 2068, must end in mission on 49/57 with no
flag. A missing RZQ and a ZQ stop that never ends must each halt with their flags, and a
ZQ command afterwards must end in mission with every ZQ flag clear. A VDDQ that changes for
50 cycles in every 900 must end on ``zq_pause_timeout`` alone after 15000 to 18000 cycles.
Two copies of the logic must fail, one whose ZQ timer holds its count through a pause (it
halts with ``zq_timeout``) and one that counts each pause alone (it never leaves ``zq``).
``tests/test_logicbench.py`` runs ``zq_stop_late`` on a copy whose ZQ timer holds its count,
and the case must fail on ``zq_timeout``.

``tests/test_logic.py`` also runs the whole top in Icarus (``logic/tb/tb_track.sv``) with a
model of ``rd_train`` (``logic/tb/tb_rd_train_model.sv``) that trains in 20 cycles, reads
every 36 cycles of an update and can end an update with ``track_lost`` or never. The
comparator crosses at pd code 57 and pu code 49 as in ``tb_zq_restart``. In every scenario
no mission command may be taken while ``bus_hold`` is high, ``update`` may rise only on an
idle bus, the delay and the ZQ pair may change only with ``rd_en``, ``odt_en`` and ``oe``
low and the pair never during an update, and no output may be X or Z.

========== ===========================================================================
scenario   checks
========== ===========================================================================
timer      reset values of ``TRACK``, ``INTERVAL`` and ``WINDOW``, ticks 16383 cycles
           after mission at interval 1, then 16384 and 32768 cycles apart at 1 and 2,
           none at 0, each with a ZQ rerun in mission and its update 433 to 441 cycles
           after the tick
request    update 3 cycles after a request on an idle bus with the bus held for 3, an
           update after a read or write in flight only at its end, a read and a write
           given in a hold in either order served after it with the read first, reads
           held high resumed at the end of the hold, ``command_lost`` after two reads in
           one hold and cleared by ``TRACK``, a ZQ command during an update taken after it
step       a read after a step served only at the end of the update that follows, a
           write served at once, each update at least 500 cycles after the settled
           report, a step during an update answered by ``restart`` the next cycle and
           the read served only after one more update
zq         under continuous reads: the first rerun lands pd code 58, a missing RZQ and
           a VDDQ that changes for 11000 cycles each set ``zq_mission_fail`` with their
           loop flag and keep 49/58, the sequencer never leaves mission, and a ZQ
           command during the fourth rerun stops it and calibrates again from ``zq``
lost       ``track_lost`` starts training two cycles later and sets its flag, the clear
           drops it, an update that never ends is aborted in its 25000th cycle and sets
           ``update_timeout``
reset      reset in the middle of an update under reads, then a new bring-up and an
           update, with no unknown output
========== ===========================================================================

Copies of the logic must fail these checks: one that takes reads during a hold, one
that starts the update with a burst in flight, and one that starts the update after a
step without the quiet time.

``tests/faults/zq_confirm_straddle.patch`` is a deliberate logic fault for the sign-off.
It confirms the ZQ crossing at code and code+1, which straddle the level, and the bench
must fail with it applied (``patch -p1``). ``tests/test_logicbench.py`` applies it to a
copy of the logic and checks that ``zq_noise`` fails on ``zq_confirm_miss``.

The logic synthesises with ``yosys -p "read_slang FILES --top dq_ctrl_top; synth -top
dq_ctrl_top"`` to 7575 generic cells, with no latch, and read training with its trackers to
4962 (``read_slang --keep-hierarchy``, each tracker about 210). The flow's synthesis for
ASAP7 (``make synth`` of ``$FLOW_HOME`` with ``flow/config.mk``) gives 10166 cells, 1220 of
them registers, and with ``SYNTH_HIERARCHICAL=1`` read training keeps 6730 of 10285. These
are the counts at commit 75a1a95. ``track_ctrl`` alone synthesises to 396 generic cells, 69
of them flip-flops. Before the trackers were shared (commit 3e4fd09) the same
counts were 10525 and 7907 generic cells, and 13258 and 9866 of 13469 in the flow.

Drift cases
~~~~~~~~~~~

The drift cases train at the corner's own point of the model file's ``drift`` table and then
move the analog side's model with ``Answers.move``. The comparator's tables do not move, so a
ZQ rerun lands the same pair, and a case that stands for a rerun moves the model with the
termination set back (``zq_rerun``). Every drift case reads the band that holds code 255 at
slip 2 (``CROSSING_READ_SLIP``). A strobe that slows can then still step up to the band above
at slip 1, and the codes equal those of a bring-up at slip 0, because a slip of the same
parity trains the same codes.

A crossing moves the temperature 1 °C a step from the corner's own point to the hot end of the
table and then to its cold end (``crossing_temps``): 105 to -10 °C at ss, -10 to 105 °C at ff
and 25 to 105 to -10 °C at tt. Each step stands for one timer interval of the datasheet, 100 ms
at its slew of 10 °C/s. The update after a step is requested on ``track_req``, with the model
moved once the update before it has ended and its termination set back as the interval's ZQ
rerun would do. On the timer itself (``INTERVAL`` 1, a tick every 16384 cycles) a step costs
about 0.4 CPU s in Icarus against 0.05 s for a request, and the whole ss crossing took 67 CPU s
against 19 s. Only ``crossing_timer`` therefore runs on the timer, over 10 steps.

A crossing checks that no track is lost, no update times out and no tracking flag is raised,
that every update ends within 2500 cycles (5 µs) of ``update``, and that after every step the
logic's slip is that of the band at its delay on the moved model. At each end of the path the
delay and VREF codes must be centred on the moved model as in ``normal``, in the band at the
logic's slip rather than in the band that a first sweep there would take. The note prints the
model's margins at the trained codes, and at each end of the path at the tracked codes and,
untracked, at the trained ones.

================== ====== ===================================================================
case               corner checks
================== ====== ===================================================================
crossing_tt        tt     25 to 105 to -10 °C, one update a step, as above
crossing_ss        ss     105 to -10 °C
crossing_ff        ff     -10 to 105 °C
crossing_ss_part   ss     105 to -10 °C with the +3 sigma strobe part
crossing_ff_part   ff     -10 to 105 °C with the +3 sigma strobe part, whose lone zeros' window
                          reaches below code 0 when the die is hot
crossing_timer     tt     25 to 35 °C on the timer at ``INTERVAL`` 1, with a ZQ rerun before each
                          update
at_once_ss         ss     the model at -10 °C at once: the margins and whether a training read
                          at the trained codes passes are printed, then a requested update must
                          raise ``track_lost`` and the full training must end in mission with
                          ``track_lost`` alone set and the codes centred on the moved model
vdd_step_tt        tt     ``supply_step``, the model at 0.665 V, ``supply_settled`` 2000 cycles
                          later: STATUS bit 24 set, ZQ run again and the update at least 500
                          cycles after the settled report, and a read given in the wait served
                          only once the codes
                          are in place, after ``update_done`` or after the full training that a
                          lost track starts, with the codes centred either way
update_in_read     tt     ``track_req`` during a mission read, the model 8 °C hotter: the read
                          keeps its 11 cycles of ``rd_en``, the update starts after it, no code
                          changes while ``rd_en`` is high, and a read given in the hold is served
                          after ``update_done``
update_in_zq_pause tt     a request while ``vddq_changing`` is high starts only after it falls, and
                          a ZQ stop of 300 cycles inside an update gives exactly two restarts; both
                          updates end with ``update_done`` and centred codes
update_in_training tt     ``track_req`` and a ``TRACK`` request during the bring-up's training:
                          no update then or in the 2000 cycles after mission, a normal bring-up
reset_in_update    tt     ``rst_n`` low for 20 cycles, 300 cycles into an update: no output X or Z
                          from three cycles into reset to 440 cycles after, then a normal
                          bring-up on the moved model
past_window        tt     the model 20 °C hotter at once, as ``at_once_ss``
================== ====== ===================================================================

The table gives the model's margins of the nominal part on seed 1 at commit 9e1a0ce. Every
update took 811 to 930 cycles (1.62 to 1.86 µs), and no crossing stepped a band.

====== =================== ================================= =================================
corner trained             tracked at the end                untracked at the end
====== =================== ================================= =================================
tt     34.4 mV, 0.213 UI   105 °C: 34.6 mV, 0.217 UI         105 °C: -1.0 mV, -0.004 UI
                           -10 °C: 34.3 mV, 0.211 UI         -10 °C: 39.3 mV, 0.156 UI
ss     29.7 mV, 0.189 UI   -10 °C: 29.2 mV, 0.181 UI         -10 °C: -74.6 mV, -0.170 UI
ff     36.6 mV, 0.219 UI   105 °C: 36.5 mV, 0.217 UI         105 °C: -6.1 mV, -0.019 UI
====== =================== ================================= =================================

The delay moves from 134 to 112 and 147 at tt, from 112 to 147 at ss and from 106 to 77 at ff.
At the whole range at once (``at_once_ss``) the trained codes have -76.1 mV and -0.180 UI and
no bit's training read passes. The update reads 819 cycles before it loses its track, and the
full training takes 45.5 µs to delay 60 at slip 5. Past the window (``past_window``) the
training reads still pass at 31.8 mV and 0.163 UI, the update is lost after 836 cycles and the
full training takes 28.3 µs. In ``vdd_step_tt`` ZQ runs again once the supply has settled, the
update after it is lost because the step moves the strobe by about 25 codes, and the full
training takes 40.4 µs, with the read kept since the step served after it, 48.2 µs after the
step. In ``update_in_read`` the update changes its codes 49 times, 47 of them in the cycle in
which ``rd_en`` falls, while ``odt_en`` is still high.

The first runs of ``vdd_step_tt``, ``crossing_ss_part`` and the blocks bench's crossings of the
judged parts found four faults of the logic, each fixed and described with its case in
``doc/failures/logic-read-after-lost-track.rst``, ``doc/failures/logic-update-reach-cold.rst``
and ``doc/failures/logic-update-edge-noise-and-range-end.rst``. No drift case is a listed miss.

In the same run the whole logic bench printed a CPU time of 418 s for its 39 tests.

The blocks bench calls ``logicbench.crossing(model_file, folder, seed, part_sigma=0.0,
temps=None, vdd=None, read_slip=2, report_checks=True, drive="request")``. It runs the bring-up
at the first temperature of ``temps`` (``crossing_temps`` of the file by default) and an update
after each further one, at ``vdd`` (None for the corner's own). It returns a ``Crossing`` with
``trained`` (a ``Bringup``), ``steps``, ``check_failures`` and ``note``. With ``report_checks``
the failures of the checks above are returned, and without it they raise.

======================================== ================================================
step field                               contents
======================================== ================================================
temp_c, vdd                              the condition of the model that the update read
delay_code, trim_code, slip, vref_codes  the codes after the update, or after the full
                                         training that a lost track started
update_cycles                            word cycles from ``update`` to ``update_done`` or
                                         ``track_lost``
band_step                                the update moved to the band one UI away
track_lost                               the update lost its track
end                                      done, lost or timeout
flags                                    every flag of ``STATUS``, the tracking flags
                                         ([18] to [21]) included
======================================== ================================================

Data path
---------

The lane script runs the data-path modules in Icarus through ``dqslice/logic.py``. The
write nibbles come from ``prbs7_gen`` and ``tx_gearbox``, and the read nibbles, taken from
the retimer at each rising edge of ``rclk``, go back through ``rx_gearbox`` and
``prbs7_chk``. In ``dq_ctrl_top`` the same modules serve the mission path of the one
transistor lane. A mission write command opens ``oe`` for 8 words and 3 more cycles while
the gearbox empties, and the checker's counts are read over APB. The checker adds a word's
errors to its count one cycle after the word.
