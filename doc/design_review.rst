Design review
=============

The plan of the slice was reviewed before design work by reading and arithmetic against
the specification. The table keeps each finding, the fix that was folded into the plan,
and the test or run that covers it now. "Not covered yet" means that the part or the run
does not exist yet, and the case stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A fine full scale of 1.05 to 1.25 coarse steps with a 4 ps fine step at ss lets the
       delay fall back by up to 12 ps at each coarse/fine join.
     - serious
     - Fine step at most 2 ps and coarse step at most 30 ps at ss, fine loads made of gate
       capacitance matched to a coarse stage so that k stays within 0.85 to 1.15.
     - Not covered yet. The delay step over all 256 codes belongs to the blocks bench,
       which is not built.
   * - R2
     - The retimer's divide-by-two can start in either phase, which shifts every read
       nibble by two bits against the trained bit slip.
     - serious
     - Static preamble, rd_en gate on the strobe, divider and read FIFO pointer held in
       reset while rd_en is low.
     - ``make divider``: a short lane run (two words each way) with the divider forced
       into each state through ``.ic`` and the first run's bit slip held for the second.
       Both gave zero errors at tt (schematic, run with the earlier dqs_buf sizing). The
       retimer testbench (``benches/retimer_tb.sp``) gave zero errors from both initial
       states at tt, ss and ff.
   * - R3
     - A VREF string over 0.05 to 0.30 V puts mid-code above the read eye, and the first
       delay sweep finds no pass.
     - serious
     - Span 0.1 to 0.4 VDDQ in 7 bits, start at the VDDQ/4 code, search outward and flag
       when no eye is found.
     - ``benches/vref_dac_tb.sp`` prints the span and step of every code. The cocotb case
       with an off-centre eye is not built yet.
   * - R4
     - Taking the full eye width at the trained VREF ignores how noise, offset and VREF
       steps move the threshold along the eye's flank, 7 to 12 ps on a 75 mV eye.
     - serious
     - Margin on the joint 1e-12 contour, sampler offset sigma at most 2.0 mV, strobe
       duty-cycle error at most 1.5 ps over the mismatch seeds.
     - Not covered yet (link model and mismatch runs are not built).
   * - R5
     - Calibrating the NMOS pull-up at VDDQ/2 and judging it at 0.25 V moves it by up to
       13 % at ss.
     - serious
     - At least two thirds of each pull-up leg is resistor on the VDDQ side, the shift is
       budgeted, and the impedance is measured at exactly 0.25 V.
     - Not covered yet as a row. The plain code search of the lane measures both sides
       at 0.25 V at every corner.
   * - R6
     - A 6-bit code cannot span ss to ff with half an LSB at 1 %.
     - serious
     - 7-bit codes and the reference resistor at the end of its tolerance that widens
       the range.
     - The plain code search prints the codes found at each corner. The ZQ sweep with the
       distance from each end of the range is not built yet.
   * - R7
     - Scaling the channel with the IP's passive spread made the trace 7.9 dB at ss.
     - serious
     - The bench stays nominal at every corner.
     - ``tests/test_channel.py`` checks 7.0 dB at 4 GHz with each corner's header.
   * - R8
     - Peak-distortion and PRBS7 eyes of the same pulse differ by about 19 %.
     - moderate
     - Agreement is taken on the lane's own pattern and aggressor phases.
     - Not covered yet (link model not built).
   * - R9
     - The energy left out the strobe termination, 1.56 mW during a read.
     - moderate
     - Energy counts the IP's supplies and the energy dissipated in all its terminations,
       with the strobe path charged to the one lane.
     - The lane run prints each energy term, the RDQS terminations among them.
   * - R10
     - With 180 ps of range at ff, the delay sweep can pass at both ends with a failing
       band between.
     - moderate
     - Range at least 220 ps at ff.
     - Not covered yet (read training not built).
   * - R11
     - Bits decided at the old VDDQ were kept across a ZQ pause, and the time-out ran on.
     - moderate
     - Restart calibration after the pause, keep the last confirmed pair, stop the ZQ
       time-out during a pause and give the pause its own time-out.
     - Not covered yet (ZQ loop not built).

Cases from a second reading
---------------------------

These cases were found by reading the plan and the specification. None has been
simulated yet, because the parts that they concern are not built, and each holds for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ff a 220 ps sweep can pass, fail, pass, fail and pass, so centring half a UI from
       one failing band lands in a failing band, and the half UI in codes is not known
       to the logic.
     - serious
     - Centre on the middle of the longest unbroken passing run, even where a range end
       cuts it, and sweep strobe phases across a full UI at every corner.
     - Not covered yet (read training not built). The rule stands in ``doc/logic.rst``
       and the case in ``signoff/pending``.
   * - S2
     - Both strobe edges pass through the delay line, whose mismatch adds a duty-cycle
       error of about 5 ps at 3 sigma that one delay code cannot train out.
     - serious
     - Measure the duty-cycle error from the strobe pads to clk_e and clk_o through the
       delay line at the worst code over the mismatch seeds, and use it in the model.
     - Not covered yet (mismatch runs and model not built). The rule stands in
       ``doc/logic.rst`` and the case in ``signoff/pending``.
   * - S3
     - With 1 mV rms comparator noise and a 2.5 mV step, a code within 0.5 mV of the
       level fails its confirmation about 31 % of the time, so good parts are flagged.
     - serious
     - Majority vote for each comparison, confirm the crossing at code-1 and code+2, and
       seeded comparator noise in the model's ZQ answers.
     - Not covered yet (ZQ loop and model not built). The rule stands in
       ``doc/logic.rst`` and the case in ``signoff/pending``.
