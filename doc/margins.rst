Read margin, reach and the eye at the slow corner
================================================

The read margin is the link model's distance from a trained point to the 1e-12 contour of
the peak-distortion eye, at the worst of the eight bits and both edges. Four rows of the
specification depend on the read path's eye and on the receiver's mismatch: the eye at the
slow-corner pad (70 mV), the trained margin at ss (20 mV and 0.15 UI) and the reach (9 dB).
The specification's margin is the peak-distortion eye with the budget at 1e-12. Under that
convention the flat receiver met none of these rows. With the read equaliser in front of the
samplers (``doc/ctle.rst``) the margin and reach rows are met (section "With the read
equaliser" below); the pad eye is not, and stands in ``signoff/pending`` as out of reach.
Most of this page is the analysis of the flat receiver, kept because it is why the
equaliser was built. The
peak-distortion eye sums every cursor of the tail with both aggressors at their worst, which
is far rarer than 1e-12, so a statistical eye would read higher. No statistical eye is
printed here, and none is used for a row.

Every figure on this page is a model figure unless it is marked as the lane's. The model
reads the pulses, strobe, sampler and ZQ tables that the blocks bench measured on the
schematic at each corner.

Judged strobe parts
-------------------

The strobe path's odd timing (clk_o less clk_e less one UI) differs from part to part. The
strobe bench measures it for every mismatch draw at five delay codes (``part_codes``: 0, 64,
128, 192 and 240). The model takes the draws' mean at each of those codes, interpolated
linearly in delay code between them and held flat outside them, and one sigma for every code.
That sigma is the pooled sample sigma of the draws (the root of the mean of the five codes'
sample variances) raised to its 90 % upper confidence bound. The five codes hold the same
sixteen seeds, so they are not independent, and the bound takes the 15 degrees of freedom of
one code: sigma · sqrt(15 / chi2(0.10, 15)), 1.325 times the pooled sigma
(``model.part_sigma_bound``). A part of sigma multiple k has an odd timing that lies
mean + k times that bound from the nominal.

A sigma from sixteen draws at one code is uncertain by about 18 % at one sigma, and the five
codes' sigmas scatter by as much (for example 4.98, 6.49, 5.40, 7.87 and 5.75 ps at ss in the
strobe run at 487f32d, schematic), so a part set by the nearest code's own sigma moved with
that scatter. The pooled sigma is 6.18 ps there and its bound 8.19 ps, above each code's own.

The margin rows judge the parts at +3 and -3 times the bound, in the same way that the
samplers' offsets are judged at 3 sigma. Each part is trained by the logic on the model from trim
code 0 (``logicbench.bringup`` with ``part_sigma`` set, seed 1), and its margins are taken at
its own trained VREF, delay and trim codes. The voltage and the time row each take the worse
of the two parts. Reach takes, at each trace loss, the worse of the two parts at their own
best points. A model without strobe draws (the lane bench's nominal-only run) has only the
nominal part, which is then the judged one.

Budget terms
------------

Each term is counted once:

* Deterministic jitter erodes each side of the eye by half its 5 ps.
* The strobe drift after the preamble erodes only the side that it moves the instant to.
  A positive drift (a later clk_e at the first data edge) erodes the late side.
* The odd timing error that the trim leaves a part is placed in that part's clk_o instant.
  It is not eroded again.
* The delay and VREF code steps are counted at the codes, because the margins are taken at
  the trained codes. They are not added as half a step.
* Random jitter (1.5 ps rms) and the sampler noise (1 mV rms, or the sampler's own figure
  when larger) add in rss at Q = 7.03.
* Half of the samplers' 3-sigma offset difference moves each boundary inward. The mean of a
  bit's two offsets moves its decision level.

.. generated table: budget

===================================  ================================  ================================  ================================
term                                 tt                                ss                                ff
===================================  ================================  ================================  ================================
random jitter (Gaussian)             1.5 ps rms                        1.5 ps rms                        1.5 ps rms
deterministic jitter, each side      2.5 ps                            2.5 ps                            2.5 ps
strobe drift after the preamble      1.74 ps late                      2.02 ps late                      1.71 ps late
sampler noise (Gaussian)             1.29862 mV rms                    1.70964 mV rms                    1.11489 mV rms
half the 3-sigma offset difference   4.39 mV                           6.44 mV                           3.83 mV
mismatch draws of the strobe         16 at codes 0, 64, 128, 192, 240  16 at codes 0, 64, 128, 192, 240  16 at codes 0, 64, 128, 192, 240
draws' mean odd timing less nominal  -1.7 to -0.3 ps                   -2.6 to -0.3 ps                   -1.2 to -0.2 ps
draws' sigma of odd timing           3.5 to 5.2 ps                     5.0 to 7.9 ps                     2.6 to 3.6 ps
pooled sigma, and its 90 % bound     4.13 and 5.47 ps                  6.18 and 8.19 ps                  3.00 and 3.98 ps
duty trim, down and up               26.7 and 27.7 ps                  35.5 and 35.0 ps                  21.2 and 22.1 ps
===================================  ================================  ================================  ================================

.. end of generated table

Figures of the model files
--------------------------

.. generated table: sources

Written by ``python3 -m dqslice.margin_tables`` from these model files:

* tt: ``dqslice/data/model_tt.json``, made by ``python3 -m dqslice.blocks --corner tt --model-only``
* ss: ``dqslice/data/model_ss.json``, made by ``python3 -m dqslice.blocks --corner ss --model-only``
* ff: ``dqslice/data/model_ff.json``, made by ``python3 -m dqslice.blocks --corner ff --model-only``

.. end of generated table

The tables on this page are generated, so rerun the command above after ``make model-data``.
It runs the logic bring-up of the nominal part and of each judged part at every corner.

.. generated table: parts

======================================  ==================  ==================  ==================
figure                                  tt                  ss                  ff
======================================  ==================  ==================  ==================
peak-distortion eye                     141.3 mV, 0.795 UI  137.7 mV, 0.791 UI  138.2 mV, 0.816 UI
the same without crosstalk              147.6 mV            144.5 mV            142.8 mV
nominal part: delay, trim               36, +1              112, +1             106, +5
nominal part: residual duty error       -1.71 ps            -1.06 ps            +0.24 ps
nominal part: margin                    28.8 mV, 0.136 UI   30.8 mV, 0.193 UI   34.0 mV, 0.208 UI
+3 sigma part: delay, trim              29, -12             97, -20             97, -12
+3 sigma part: odd timing less nominal  +15.9 ps            +22.6 ps            +11.0 ps
+3 sigma part: residual duty error      +3.96 ps            -1.38 ps            -0.04 ps
+3 sigma part: margin                   19.7 mV, 0.077 UI   30.9 mV, 0.194 UI   35.3 mV, 0.214 UI
-3 sigma part: delay, trim              36, +18             111, +25            107, +22
-3 sigma part: odd timing less nominal  -17.0 ps            -26.9 ps            -13.0 ps
-3 sigma part: residual duty error      -3.84 ps            +0.80 ps            -0.61 ps
-3 sigma part: margin                   27.8 mV, 0.128 UI   29.5 mV, 0.175 UI   34.9 mV, 0.203 UI
margin rows (worst judged part)         19.7 mV, 0.077 UI   29.5 mV, 0.175 UI   34.9 mV, 0.203 UI
======================================  ==================  ==================  ==================

.. end of generated table

What the channel leaves
-----------------------

The bound below keeps the specification's jitter and noise, the code grids and the 1e-12
contour. It is taken at the best point on the code grids rather than at trained codes. As
built, it judges the +3 and -3 sigma strobe parts and takes the worse. The plan's receiver
budget is an offset difference of 8.5 mV (3 sigma), a duty-cycle error of 1.5 ps that the
trim does not remove, no drift and no strobe draws. With no receiver mismatch the samplers'
offsets, the duty-cycle error and the drift are all zero (``receiver_bound``). This is what a
receiver without mismatch could reach on these pulses.

.. generated table: bound

================================================  =================  =================  =================
figure                                            tt                 ss                 ff
================================================  =================  =================  =================
margin at the best point, as built                54.2 mV, 0.162 UI  48.4 mV, 0.173 UI  52.6 mV, 0.136 UI
margin at the best point, plan's receiver budget  54.6 mV, 0.165 UI  50.7 mV, 0.184 UI  52.7 mV, 0.147 UI
margin at the best point, no receiver mismatch    58.9 mV, 0.172 UI  55.0 mV, 0.194 UI  58.1 mV, 0.157 UI
reach, as built                                   14.6 dB            14.4 dB            13.8 dB
reach, plan's receiver budget                     14.6 dB            14.7 dB            13.7 dB
reach, no receiver mismatch                       15.2 dB            15.3 dB            14.3 dB
================================================  =================  =================  =================

.. end of generated table

At ss the margin row asks for 20 mV and 0.15 UI. Where the bound stays below that, no
receiver can meet the row on this channel without equalisation. Reach needs a positive
margin only, so the offset difference and the judged parts' duty error decide it.

The eye at the pad does not depend on the receiver. Its only levers in the IP are the
termination, which must stay at 40 ohm, and the capacitance that the IP adds to the pad.
On the lane's own 128-bit pattern the model gives 69.1 mV at ss as built (the lane
measured 66.7 mV), 70.8 mV with the plan's 60 fF instead of about 270 fF, and 71.1 mV
with no IP capacitance at all. Scaled by the model's 3.6 % excess over the lane, an IP with
no capacitance would give about 68.6 mV, below the 70 mV row. Bringing the pad to the
plan's capacitance adds about 1.9 mV to the peak-distortion eye and 0.1 to 0.2 dB of
reach.

The termination's own curve is the other lever. A scratch DC sweep of the odt (schematic) at ss at
pull-down code 100 gives 38.1 ohm at 20 mV on the pad, 38.6 ohm at 120 mV and 39.7 ohm at
240 mV, so across the read swing it sits about 1.4 ohm under the 40 ohm that the ZQ loop
sets at 0.25 V. That costs about 1 % of the swing.

The lane's pad shows no sign of the samplers' kickback at the sampling instant. Around the
clk_e edges of the ss lane run of the b3bd010 rehearsal, the pad voltage less a quadratic
fit over +/-30 ps moves by at most 0.6 mV on average.

Attempts on the eye
-------------------

The eye row was met at 76.3 mV until the channel was corrected to couple both neighbours
along the whole trace, with more inductive than capacitive coupling so that far-end
crosstalk reaches the pads. The CI rehearsal at 04e80bf then measured 66.7 mV at ss on the
lane (schematic), and the rehearsal at b3bd010 66.0 mV.

Three design changes were then aimed at the IP's load on the DQ pad. Each was built as a
candidate cell and measured at ss with the pulse bench (schematic pulses at the ZQ codes of
the corner) and the link model on the committed ss model file. These were scratch runs of
the candidate cells, which are not kept in the project except where the table says so.
The lane figure is the model's eye on the lane's own pattern scaled by the model's 3.6 %
excess over the lane.

.. list-table::
   :header-rows: 1
   :widths: 6 44 26 24

   * - attempt
     - change
     - figures at ss (model on schematic pulses)
     - kept
   * - 1
     - A flatter pull-down leg: 140 of its 240 ohm in the fixed resistor, with 1-fin slvt
       units. The termination spans 39.1 to 39.8 ohm over 20 to 260 mV (38.1 to 40.0 ohm
       before), with codes 54, 101 and 34 at tt, ss and ff.
     - Lane-pattern eye 69.19 mV (69.06 mV before). The main cursor gains 1.1 mV, but the
       tail grows with it.
     - No. The gain is 0.13 mV, and the off pull-down leaks 4.6 uA instead of 0.09 uA
       (doc/failures/odt-linear-leg.rst).
   * - 2
     - The DQ driver terminates the read through its own pull-down legs, and the separate
       odt block leaves the DQ pad, which sheds about 57 fF.
     - Lane-pattern eye 69.64 mV, receiver bound 17.76 mV (17.28 mV before).
     - Yes. The termination is the pull-down's own 40.15, 39.84 and 40.72 ohm at tt, ss
       and ff.
   * - 3
     - A pull-up leg with 110 ohm fixed and 1-fin slvt units, which halves the pull-up
       sources on the pad (driver charge 113 fF instead of 168 fF at ss).
     - With attempt 2, lane-pattern eye 70.06 mV, receiver bound 17.96 mV; on the lane
       about 67.0 to 67.6 mV.
     - No. Less than two thirds of the leg is then the resistor, and the pull-up spans
       35.1 to 43.7 ohm over 0.05 to 0.30 V at ss (37.6 to 41.4 ohm before).
       (doc/failures/lvstl-pad-capacitance.rst)

With no IP capacitance on the pad at all the model gives 71.09 mV on the lane's pattern,
about 68.6 mV on the lane, so no change to the IP's load closes the row. The lane's own
figure with attempt 2 in the design is in the README's results table.

Attempts on the margins and reach
---------------------------------

Each attempt on the margin and reach rows is a design change aimed at them, with the
figures that it gave.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - attempt
     - change
     - figures at ss
     - run
   * - 1
     - Read training reads a fixed burst for each bit (a lone one after the idle bus, a
       run of ones, a lone zero) instead of 32 bits of PRBS7, so that the VREF sweep meets
       the worst one and the worst zero of the pulse's long positive tail. With PRBS7 the
       trained VREF sat about 10 codes below the contour's centre.
     - Trained margin -24.2 mV, contour closed (was -29.2 mV). At tt -2.8 mV and at ff
       +2.0 mV (was -11.6 and -7.6 mV).
     - Model, logic bring-up (seed 1) on the transistor models of the 04e80bf rehearsal.
   * - 2
     - The receiver side of the margin: the VREF output is built like the pad so that the
       samplers' kickback moves both inputs alike, the samplers' PMOS latch pair is twice
       as wide, the strobe receiver's mirror keeps its input pair saturated at ss, and the
       bench DRAM sends four toggling preamble cycles so that the strobe path settles
       before bit 0. Offset difference 12.5 mV (was 16.5 mV), duty-cycle error +14.8 ps
       (was -35.6 ps), drift 2.0 ps (was 6.2 ps).
     - Trained margin -1.0 mV, -0.01 UI, reach 7.7 dB. At tt 4.5 mV, 0.02 UI, 8.0 dB and
       at ff 6.2 mV, 0.04 UI, 8.2 dB. The bound without receiver mismatch is 17.3 mV and
       0.15 UI at ss.
     - Model, logic bring-up (seed 1) on the committed model files (``make model-data``
       at commit 0ea93f8).

   * - 3
     - A duty-cycle corrector (``dcc``) between the fine line and dqs_buf, trimmed in read
       training. Each bit's training burst is read again one bit earlier, so that its lone
       zero falls on its other sampler, and the trim moves by the bits' mean difference of
       the two lone zeros' run middles. The margin rows now judge the part with the worst
       odd timing of seeds 1 to 16 (-13.3 ps at ss, trim at 0) as the logic trains it, and
       the budget's duty term is that part's residual at its trained point. The DQ driver
       also terminates the read (attempt 2 on the eye).
     - Trained margin of the worst part 5.4 mV, 0.061 UI (the same part untrimmed
       -10.2 mV), residual duty error +0.08 ps, reach 8.3 dB. At tt 8.2 mV, 0.070 UI,
       8.4 dB and at ff 9.2 mV, 0.069 UI, 8.4 dB. At the contour's best point and trim the
       worst part has 10.5 mV and 0.091 UI at ss, and the bound without receiver
       mismatch is 17.8 mV and 0.146 UI.
     - Model, logic bring-up (seed 1) on the committed model files (``make model-data``
       at commit d5c0c2b); the README has the figures of the CI rehearsal.

The figures of attempt 3 judged the worst of sixteen draws, which is about a 1.7-sigma part,
with the budget of that time (the duty error also eroded as half of it, the code steps also
added as half a step, and the drift eroded on both sides). The margin rows now judge the
3-sigma parts with each term counted once, and their figures are in the tables above.

With the read equaliser
-----------------------

The read equaliser (``circuits/rx_ctle.sp``, ``doc/ctle.rst``) sits between the pad and the
two samplers. The blocks bench takes the read pulses at its differential output on
transistors and refers them to the pad by its DC gain, so the margins below are in VREF
volts at the pad. The samplers' offsets are measured at the pad through the equaliser, and
its noise (1.71 mV rms at ss with the samplers') and the samplers' kick left at each
other's aperture (1.2 mV at ss) are budget terms (``doc/model.rst``). The figures are from
the CI run of 7ca7577 (model, on the schematic's pulses).

=======================================================  ==================  ==================  ==================
figure                                                   tt                  ss                  ff
=======================================================  ==================  ==================  ==================
equaliser DC gain, boost at 4 GHz (default code 2)       1.127, 6.00 dB      0.868, 5.73 dB      1.290, 5.15 dB
peak-distortion eye, referred to the pad                 141.3 mV, 0.80 UI   137.7 mV, 0.79 UI   138.2 mV, 0.82 UI
margin rows, worse judged part at its trained point      27.1 mV, 0.123 UI   29.7 mV, 0.177 UI   34.6 mV, 0.197 UI
judged parts at their best points                        54.2 mV, 0.163 UI   48.4 mV, 0.171 UI   52.6 mV, 0.139 UI
no receiver mismatch, best point                         58.9 mV, 0.172 UI   55.0 mV, 0.192 UI   57.9 mV, 0.157 UI
reach, trained at each loss                              12.91 dB            12.99 dB            12.73 dB
reach at the best point                                  14.56 dB            14.36 dB            13.77 dB
=======================================================  ==================  ==================  ==================

At ss the margin rows (20 mV and 0.15 UI) are met with 9.7 mV and 0.027 UI to spare, and the
reach row (9 dB) and its stretch (10 dB) at every corner. The boosted eye is about 2.6
times the flat receiver's 52.1 mV at ss, and even with no receiver mismatch it would keep
55 mV, so the equaliser is what carried these rows; the one-tap DFE that the plan holds in
reserve is not needed for them. The time margin at tt (0.123 UI, the +3 sigma part) lies
below 0.15 UI, which the specification judges at ss only; its cause was not analysed. At
every corner the trained point keeps less voltage margin than the best point, which takes
the widest vertical opening by construction.
