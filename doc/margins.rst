Read margin, reach and the eye at the slow corner
================================================

The read margin is the link model's distance from the trained point to the 1e-12 contour
of the peak-distortion eye, at the worst of the eight bits and both edges. Four rows of
the specification depend on the read path's eye and on the receiver's mismatch: the eye
at the slow-corner pad (70 mV), the trained margin at ss (20 mV and 0.15 UI) and the reach
(9 dB). None of them is met yet, and each stands in ``signoff/pending``. This page
separates what the channel leaves from what the receiver costs, and keeps the attempts
made on these rows with their figures.

Every figure below is a model figure unless it is marked as the lane's. The analysis was
run on the models that the blocks bench built from the transistor runs of the CI
rehearsal at commit 04e80bf (pulses, strobe, sampler and ZQ tables at tt, ss and ff), with
the reach rescaling of ``doc/failures/model-reach-rescale.rst``.

What the channel leaves
-----------------------

The peak-distortion eye of the read pulse, with both neighbours' far-end crosstalk and
the trace's tail to 20 ns, is 54.4 mV at tt, 51.7 mV at ss and 57.6 mV at ff, about
0.58 UI wide. Without the crosstalk it would be 58.8 mV at ss. The plan assumed about
75 mV.

The bound below takes the samplers' offsets, the strobe duty-cycle error and the drift as
zero, and keeps the specification's jitter and noise, the VREF and delay steps and the
1e-12 contour. It is what a receiver without mismatch could reach on these pulses.

=====================================================  ===============  ===============  ===============
figure                                                 tt               ss               ff
=====================================================  ===============  ===============  ===============
margin at the best point, as built                     2.6 mV, 0.00 UI  -14.1 mV, closed 6.1 mV, 0.03 UI
margin at the best point, plan's receiver budget       13.7 mV, 0.11 UI 11.9 mV, 0.09 UI
margin at the best point, no receiver mismatch         18.7 mV, 0.14 UI 16.6 mV, 0.12 UI 20.4 mV, 0.14 UI
reach, as built                                        7.3 dB           5.2 dB           7.7 dB
reach, plan's receiver budget                          8.6 dB           8.5 dB
reach, no receiver mismatch                            9.2 dB           9.1 dB           9.3 dB
=====================================================  ===============  ===============  ===============

The plan's receiver budget is an offset difference of 8.5 mV (3 sigma), a duty-cycle
error of 1.5 ps and no drift. At ss the margin row asks for 20 mV and 0.15 UI, which is
more than the bound, so the row cannot be met by any receiver on this channel without
equalisation. Reach needs a positive margin only, and the bound reaches 9 dB at every
corner, but only with the offset difference, the duty-cycle error and the drift all near
zero.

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

The trim leaves the duty-cycle error within a fraction of its 0.77 ps step at ss. What is
left between the trained margin and the bound is the samplers' offset difference (12.9 mV
at 3 sigma against 8.5 mV in the plan) and the distance between the trained point and the
contour's best point. The margin row stays out of reach of any receiver, because the bound
itself is below it. Reach needs the offset difference near zero as well.
