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
     - ``delay_step_ps`` of the blocks bench, from two transients side by side that
       together measure all 256 codes through the strobe pads' channel copies at each
       corner (row strobe_delay_step), and ``delay_step_ps`` of the doubled-wire run, the
       same runs with every wire load doubled (stretch row wires_delay_step). The
       doubled-wire runs are the make targets ``make wires`` and ``make wires-nominal``
       and not in CI; the nominal form ran in the sign-off of the CI run of f5bef76 (5.15
       ps at ss), and its results are in ``doc/wires.rst``.
   * - R2
     - The retimer's divide-by-two can start in either phase, which shifts every read
       nibble by two bits against the trained bit slip.
     - serious
     - Static preamble, rd_en gate on the strobe, divider and read FIFO pointer held in
       reset while rd_en is low.
     - ``make divider``: a short lane run (two words each way) with the divider forced
       into each state through ``.ic`` and the first run's bit slip held for the second.
       Both gave zero errors at tt (schematic, run with the earlier dqs_buf sizing), and
       zero read errors at ss with the retimer's two dividers
       (``doc/failures/retimer-divider-copy-half-cycle.rst``). The
       retimer testbench (``benches/retimer_tb.sp``) gave zero errors from both initial
       states at tt, ss and ff. Read training finds the bit slip on its known bursts
       (logic bench cases ``slip_tt``, ``slip_ss`` and ``slip_ff``, and the Icarus runs
       of ``rd_train`` in ``tests/test_logicbench.py``).
   * - R3
     - A VREF string over 0.05 to 0.30 V puts mid-code above the read eye, and the first
       delay sweep finds no pass.
     - serious
     - Span 0.1 to 0.4 VDDQ in 7 bits, start at the VDDQ/4 code, search outward and flag
       when no eye is found.
     - The sampler runs of the blocks bench take the DAC output at all 128 codes on the
       lane's pad network (``vref_step_mv_max``). The logic bench's cases
       ``vref_offset`` (eye 45 mV off centre) and ``no_eye`` (eye out of range, flag).
   * - R4
     - Taking the full eye width at the trained VREF ignores how noise, offset and VREF
       steps move the threshold along the eye's flank, 7 to 12 ps on a 75 mV eye.
     - serious
     - Margin on the joint 1e-12 contour, sampler offset sigma at most 2.0 mV, strobe
       duty-cycle error at most 1.5 ps over the mismatch seeds.
     - ``margin_mv`` and ``margin_ui`` of the blocks bench, from the model's contour at the
       trained point, with the sampler offsets and the strobe duty-cycle error of the
       mismatch runs (seeds 1 to 16). Both budgets are missed, see ``signoff/pending``.
   * - R5
     - Calibrating the NMOS pull-up at VDDQ/2 and judging it at 0.25 V moves it by up to
       13 % at ss.
     - serious
     - At least two thirds of each pull-up leg is resistor on the VDDQ side, the shift is
       budgeted, and the impedance is measured at exactly 0.25 V.
     - ``pullup_ohm``, ``pulldown_ohm`` and ``odt_ohm`` of the blocks bench, measured at
       exactly 0.25 V on the pad at the codes that the logic's ZQ loop found on the
       model (rows pullup_impedance, pulldown_impedance, termination_impedance).
   * - R6
     - A 6-bit code cannot span ss to ff with half an LSB at 1 %.
     - serious
     - 7-bit codes and the reference resistor at the end of its tolerance that widens
       the range.
     - The blocks bench prints ``pu_code``, ``pd_code`` and each code's distance from both
       ends of its range at every corner, from the ZQ replica sweep.
   * - R7
     - Scaling the channel with the IP's passive spread made the trace 7.9 dB at ss.
     - serious
     - The bench stays nominal at every corner.
     - ``tests/test_channel.py`` checks 7.0 dB at 4 GHz with each corner's header.
   * - R8
     - Peak-distortion and PRBS7 eyes of the same pulse differ by about 19 %.
     - moderate
     - Agreement is taken on the lane's own pattern and aggressor phases.
     - ``model_eye_error_pct`` of the lane, the model's eye on the lane's own 128-bit
       pattern and aggressor phases against the transistor eye at the pad (row
       model_agreement), and the known-pattern tests in ``tests/test_model.py``.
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
     - ``delay_range_ui`` of the blocks bench (row strobe_delay_range), and the logic
       bench's ``phases_tt``, ``phases_ss`` and ``phases_ff`` cases, which place the eye at
       eight strobe phases across a whole UI.
   * - R11
     - Bits decided at the old VDDQ were kept across a ZQ pause, and the time-out ran on.
     - moderate
     - Restart calibration after the pause, keep the last confirmed pair, stop the ZQ
       time-out during a pause and give the pause its own time-out.
     - The logic bench's ``zq_stop`` case (VDDQ changes in the middle of the pull-up
       search), ``zq_stop_long`` (the pause never ends and its own time-out flags),
       ``zq_stop_late`` (six pauses late in the calibration of a good part) and
       ``zq_rerun_pause`` (a new ZQ command after a pause time-out), see also T4.

Cases from a second reading
---------------------------

These cases were found by reading the plan and the specification.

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
       cuts it, and sweep strobe phases across a full UI at every corner. The part of this
       fix that centres in a cut run was wrong and is replaced by V4's.
     - ``rd_train`` centres each sweep with ``pass_run``. The logic bench's ``phases_*``
       cases put the eye at eight strobe phases across a whole UI at tt, ss and ff, and
       ``logic/tb/tb_pass_run.sv`` holds runs cut by either range end and bounded runs
       beside them (V4).
   * - S2
     - Both strobe edges pass through the delay line, whose mismatch adds a duty-cycle
       error of about 5 ps at 3 sigma that one delay code cannot train out.
     - serious
     - Measure the duty-cycle error from the strobe pads to clk_e and clk_o through the
       delay line at the worst code over the mismatch seeds, and use it in the model.
     - The strobe runs of the blocks bench measure the duty-cycle error from the pads
       through the delay line to clk_e and clk_o at the worst code over seeds 1 to 16.
       It is far over its budget, so a duty-cycle corrector (``dcc``) trimmed in read
       training takes it out. The blocks bench measures the trim's steps
       (``dcc_step_ps``, ``dcc_range_ps``), trains the worst seed's part on the model and
       reruns that seed on transistors at its trained delay and trim
       (``strobe_duty_trimmed_ps``), and the model's margins judge that part as trained.
       The logic bench's ``duty_tt``, ``duty_ss`` and ``duty_ff`` cases train parts with
       the measured spread; ``duty_tt`` is a listed miss, see ``signoff/pending``.
   * - S3
     - With 1 mV rms comparator noise and a 2.5 mV step, a code within 0.5 mV of the
       level fails its confirmation about 31 % of the time, so good parts are flagged.
     - serious
     - Majority vote for each comparison, confirm the crossing at code-1 and code+2, and
       seeded comparator noise in the model's ZQ answers.
     - ``zq_loop`` takes a majority of five decisions and confirms at code-1 and code+2.
       The model answers with the comparator's measured offset and seeded noise. The
       logic bench's ``zq_noise`` case puts the pull-down code on the comparison level at
       ss ten times, and the planted fault (confirmation at code and code+1) must make
       the logic bench fail.

Findings on the first lane
--------------------------

The first transistor lane was read as a designer would read it, and its tt and ss runs
were repeated. These are faults of the built design and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Equal shares of L and C coupling, only along the ladder, give about 1 mV of
       crosstalk a neighbour at the receiving pad.
     - serious
     - Couple along the whole trace with 6 % mutual inductance and 3 % mutual
       capacitance, as on a microstrip.
     - ``tests/test_channel.py`` holds the far-end crosstalk to its first-order size and
       sign, and its sign flips with the shares swapped. ``doc/channel.rst`` states the
       crosstalk at each pad. The model takes the aggressors' pulses from the transistor
       runs. The read eye at ss fell below its row, see ``signoff/pending``.
   * - L2
     - The strobe benches drive ideal trapezoids with no channel and no termination.
     - serious
     - Drive the strobe path from the bench DRAM through the channel copies with both
       pads terminated, levels following VDDQ.
     - ``dqslice/strobe.py`` and ``benches/dqs_path_tb.sp``, whose delay table the model
       uses.
   * - L3
     - The sampling instant leaves out the sampler's aperture and the strobe's drift
       after the preamble.
     - serious
     - The model's instant is clk_e's crossing plus the aperture measured at each corner.
       The lane prints where the trained instant falls in the pad eye and how far it
       drifts over the burst.
     - The lane's ``sampling_phase_first_ui``, ``sampling_phase_settled_ui`` and
       ``sampling_drift_ps``, and the strobe runs' ``drift_ps``. The bench DRAM sends
       four toggling preamble cycles, which give the retimer two edges of its own before
       bit 0 at the longest delay and leave about 2 ps of drift at ss, see
       ``signoff/pending``.
   * - L4
     - The write check decides at the level and phase found from the bits it checks.
     - serious
     - Decide at a fixed DRAM VREF (VDDQ/4) and at the write latency from the pulse run of
       the corner, and print the margins to that point.
     - The lane's ``write_errors``, ``write_margin_mv``, ``write_margin_early_ui`` and
       ``write_margin_late_ui``, with ``measure.fixed_point`` tested in
       ``tests/test_measure.py``.
   * - L5
     - The sampler benches use a 50 ohm, 205 fF pad instead of the lane's network.
     - serious
     - Put the lane's pad network (channel, termination, driver off, both samplers, VREF
       DAC) into the sampler and mismatch runs.
     - ``dqslice/sampler.py``, whose offsets over seeds 1 to 16 and aperture the model
       uses, and ``benches/sampler_tb.sp``, which runs on the same network.
   * - L6
     - Benches load blocks lighter than their next stage.
     - moderate
     - Load every block with its real next stage or loads measured from it at the same
       corner.
     - The sampler runs carry the retimer's measured load, the strobe runs carry the
       spine and the byte's sampler clock loads, and the pulse runs carry the samplers'
       measured input load. ``benches/sampler_tb.sp`` drives the samplers through the
       lane's pad network with clocks from dqs_buf and the retimer behind them.
   * - L7
     - The lane costs about 9 CPU s a simulated bit.
     - moderate
     - A cheaper lane with the same circuits, checked against the 2 ps deck.
     - Each lane and wires run prints ``cpu_s_per_bit``, and ``doc/cost_lane.rst`` keeps
       the cheaper deck's check against the 2 ps deck at tt and ss (see also T5).
   * - L8
     - The sampler offset is above its 2.0 mV budget.
     - moderate
     - Re-size the input pair, or carry the real figure into the model's budget.
     - The VREF output is built like the pad and the latch pair is twice as wide. The
       real figure (2.5 to 2.7 mV sigma, 12.5 to 13.4 mV for the even and odd samplers'
       difference) goes into the model, and the budget row stands in
       ``signoff/pending``.

Findings on the trained slice
-----------------------------

The slice after the logic, model and corners work was read as a designer would read it,
its CI was run once from a clean clone, and the model's peak-distortion code was given
hand-built pulses with known answers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The peak-distortion eye sums every cursor of a 20 ns tail with both aggressors at
       their worst, a pattern far rarer than 1e-12, and the 1e-12 jitter and noise terms
       come on top.
     - moderate
     - No change to the method: the specification's margin is the peak-distortion eye
       with the budget at 1e-12.
     - ``doc/margins.rst`` says that the margin rows are missed under that convention. No
       statistical eye is printed. The margin and reach rows stand in
       ``signoff/pending``.
   * - T2
     - A negative duty trim delays clk_e, but the model moved clk_o only, so a part that
       needs a negative trim was trained to a point that the transistors miss.
     - serious
     - The trim sweep measures both sampler clocks, and the model takes an even and an odd
       shift for each trim code.
     - ``dcc_even_ps`` and ``dcc_odd_ps`` of the strobe runs in every model file, the
       model's edge tests in ``tests/test_model.py``, and the transistor check of the
       judged parts (T3).
   * - T3
     - The model gave a mismatched part one duty error at every delay code, while on
       transistors it changes with the code: the trained worst seed was left at +8.0,
       +4.5 and +1.9 ps at tt, ss and ff.
     - serious
     - The mismatch draws are run at several delay codes (``part_codes``), and a part's
       odd timing follows the delay code between them.
     - The blocks bench runs each judged part on transistors at the delay and trim that
       the logic trained for it on the model (``strobe_part_trimmed_ps_pos`` and
       ``_neg``), as the draw of largest deviation to that side with its offsets scaled
       to the part. ``strobe_part_trim_margin_ps`` is a trim step and a delay step less
       the worse of the two, and the project's own row strobe_part_check holds it at 0 or
       more. It is missed at every corner, see ``signoff/pending``.
   * - T4
     - The bring-up's ZQ time-out was not restarted after a pause, so a pause late in
       calibration flagged a good part, and the loop's flags were cleared only by reset.
     - serious
     - The ZQ time-out restarts with the calibration, the pause time-out counts every
       paused cycle of one ZQ command, and a ZQ command clears the ZQ flags.
     - Logic bench cases ``zq_stop_late``, ``zq_rerun_rzq`` and ``zq_rerun_pause``, and
       the Icarus bench ``logic/tb/tb_zq_restart.sv`` in ``tests/test_logic.py``, which
       also runs copies with the old timer that must fail.
   * - T5
     - CI took 109 of its 120 minutes and 503 CPU minutes, with no room for the
       doubled-wire bench.
     - serious
     - Each block characterisation at most 15 CPU minutes a corner, each lane transient at
       most 3 CPU s a bit, and the whole of CI at most 240 CPU minutes.
     - ``blocks_cpu_s`` of every blocks, lane and wires run and ``cpu_s_per_bit`` of every
       lane and wires run, and the CI times in the README: the CI run of b538425 took 21.8
       minutes and 144.3 CPU minutes, with the lane transient at 2.13 to 2.57 CPU s a bit
       (3.09 at ff in the run of f794a43), and the lane transient's budget and the blocks
       bench's characterisation, at 28 to 29 CPU minutes, stay open in
       ``signoff/pending``. The cheaper runs were checked against the earlier figures at tt
       and ss (``doc/cost_strobe.rst``, ``doc/cost_blocks.rst``, ``doc/cost_lane.rst``).
   * - T6
     - The margin rows judged about a 2-sigma strobe part, and the trim could not reach a
       3-sigma one at ss.
     - serious
     - The margin rows judge the strobe part 3 sigma to each side of the draws' mean. The
       strobe receiver was doubled and the trim's unit raised, which takes the trim to
       -24.3 to +25.0 ps at ss against a spread of 4.9 to 7.7 ps rms over the part codes.
     - ``margin_mv`` and ``margin_ui`` are the worse of the two judged parts, each at the
       point the logic trains it to. The logic bench's ``duty_tt``, ``duty_ss`` and
       ``duty_ff`` train both parts and the nominal one, and the transistor check of T3
       runs both parts. On the model files the trim covers the -3 sigma part at every part
       code but 192, where it lies 0.5 ps (tt) and 3.4 ps (ss) beyond the range, see
       ``budget_duty_cycle`` in ``signoff/pending``.
   * - T, lesser
     - Lesser points: the time budget counted the duty error, the code steps and the drift
       twice, a table of the margin analysis came from an earlier model, and the crossed
       corners never moved the duty trim from code 0.
     - minor
     - Each term is counted once: the duty error only in the sampling instant, the delay
       and VREF steps only at the codes, and drift on the side it moves. The margin tables
       are generated. The crossed corners are unchanged.
     - The budget tests in ``tests/test_model.py``. ``python3 -m dqslice.margin_tables``
       writes the tables of ``doc/margins.rst`` from the model files.
       ``crossing_duty_cycle`` stays in ``signoff/pending``.

The read eye at the pad was also confirmed out of the IP's reach on this bench. The row
carries its three recorded attempts as out of reach in the locked limits and stays printed
as unmet.

Findings on the read front end
------------------------------

The read front end (a CTLE in front of the samplers) was planned and its plan read by
arithmetic and with Python on the model files. The equaliser is now built
(``circuits/rx_ctle.sp``, ``doc/ctle.rst``) and characterised at every corner by the
blocks and lane benches (``dqslice/ctle.py``); the figures below are from the schematic at
commit 3c8e184 unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A pseudo-differential stage with a static VREF side must swing the whole 225 mV
       and falls into triode on every zero at ss.
     - serious
     - A source-degenerated differential pair with the pad and VREF on its gates, split
       tails and Rs with Cs between the sources, headroom checked at ss and ss_cold.
     - ``circuits/rx_ctle.sp`` is two source-degenerated differential pairs with split
       tails, the pad and VREF on the first pair's gates. ``ctle.characterise`` reports the
       smallest V_sd less vdssat of the input devices with the pad at 0 V and of the tails
       with the pad at a one (``ctle_headroom_input_mv``, ``ctle_headroom_tail_mv``, in
       the blocks bench at tt, ss and ff): 21.5 and 50.8 mV at ss, 106.2 and 56.8 mV at
       ss with -10 C (``python3 -m dqslice.ctle --corner ss_cold``). On every PRBS edge
       the input devices still leave saturation for a moment
       (``ctle_headroom_transient_mv``, about -90 mV at ss); the compression row below
       judges what that costs.
   * - U2
     - The planned current cannot buy gain, bandwidth and linearity together, and the
       model's pulse superposition would hide compression.
     - serious
     - About 1.2 mA, compression judged on a PRBS at 4 GHz at ss, and the model's worst one
       and zero checked against a transistor PRBS at the CTLE output.
     - 1.48 mA at ss for both stages (2.28 mA at ff, under 2.4 mA). ``ctle_compression_db``
       fits a 64-bit 0/225 mV PRBS7 transient at 8 Gb/s to the same at an eighth of the
       swing, at every sampler aperture: 0.93 dB at ss, and 1.29, 1.36 and 1.74 dB at tt,
       ff and ss with -10 C, where the gain and boost are higher (the budget is judged at
       ss). The lane compares the model's eye with the transistor eye at the equaliser's
       output on the lane's own PRBS (row model_agreement), which is where compression
       that the pulse superposition hides would show.
   * - U3
     - The complementary samplers kick back onto the same light CTLE outputs inside each
       other's aperture.
     - serious
     - Isolate each sampler from the CTLE, characterise the CTLE with both samplers
       clocked, and budget what is left.
     - Each sampler has 150 ohm in front of each input gate (``circuits/sampler.sp``). The
       equaliser is characterised with both samplers on complementary clocks through the
       strobe buffer, and ``ctle_kick_mv`` (the data-dependent change at the apertures,
       pad-referred) is 1.2 mV at ss and 2.2 to 2.4 mV at tt and ff; it enters the model's
       budget as a bounded voltage term (``model.Budget.kick_mv``,
       ``tests/test_model.py::test_equaliser_terms_enter_the_budget``). The samplers'
       offsets are measured at the pad through the clocked equaliser, so the static part
       of the kick is in them. Larger resistors cut the kick a little and raised the
       noise (``doc/ctle.rst``).
   * - U4
     - Boost and reach judged at the model's best point sit on the flank of a boosted eye.
     - serious
     - Judge the default boost, the candidates and the reach at the point that the logic
       trains to, and print both.
     - ``python3 -m dqslice.ctle_study`` judges candidate transfers on the model files at
       the trained point and prints the best point beside it (``doc/ctle_study.rst``,
       ``tests/test_ctle_study.py``). On transistors the blocks bench judges the margin rows
       at the trained points of both judged parts and prints the best point beside them
       (``margin_best_mv``, ``margin_best_ui``), and its reach row retrains at every loss
       (``dqslice/training.py``, ``reach_db``) with the best-point reach beside it
       (``reach_best_point_db``). The default boost (code 2, ``BOOST`` register) was chosen
       for the bench channel from the study and the circuit's transfer; the other codes
       are not judged at the trained point on transistor pulses.

Findings on the cheaper slice and the equaliser study
-----------------------------------------------------

The slice after the cheaper runs and the equaliser study was read as a designer would read
it, with its CI run once from a clean clone and the equaliser study given transfers that
resistor-loaded pairs can have. The read equaliser has since been built, and its
findings are covered as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A PMOS pair with resistor loads to VSS cannot have the planned DC gain of 2: its
       loads hold only about 0.12 V, so its peak gain is about 1.2 to 1.8 whatever the
       current.
     - serious
     - DC gain judged from the load voltage and gm/Id, with the samplers' offset difference
       and noise referred to the pad through the measured gain (corrected by V11 to V13).
     - The study takes each stage's peak gain from a DC run of pmos_lvt at each corner
       (``benches/pmos_gm_dc.sp``, gm/Id 11.9 and gds/Id 0.55 V⁻¹ at ss) and its DC gain
       as that times fz/fp1 (``doc/ctle_study.rst``). On transistors the DC gain is
       measured from a VREF step (``ctle_dc_gain``: 0.868 at ss, 1.127 at tt, 1.290 at ff)
       and refers the read pulses (``pulses.referred``), the samplers' offsets, which are
       measured through the equaliser, and the noise to the pad.
   * - V2
     - The equaliser study gives ss the typical transfer, with a second pole at 16 GHz and
       the noise fixed at 1 mV whatever the gain.
     - serious
     - Each corner's candidate takes that corner's passive spread and gm, the second pole
       sits at 10 GHz, and the noise follows the gain.
     - ``dqslice/ctle_study.py`` gives each corner its own gm/Id and passive spread, the
       load pole at 10 GHz at ss, and noise that follows the gain
       (``tests/test_ctle_study.py``, ``doc/ctle_study.rst``). The blocks bench takes the
       transistor pulses at each corner, so each corner has its own transfer.
   * - V3
     - The reach row is judged at the model's best point.
     - serious
     - Retrain the judged parts at each loss, as the study does, and print the best-point
       reach beside it.
     - The reach row is ``training.trained_reach``: at each loss the logic brings both
       judged parts up again and the loss passes when both keep positive margins at their
       own trained codes (``tests/test_training.py``). The blocks bench prints it as
       ``reach_db`` and the best-point reach as ``reach_best_point_db``.
   * - V4
     - Training centres a part in a passing run cut by delay code 0, and the slip is fixed
       at the first passing code.
     - serious
     - Centre between two failing edges: a run cut by either end of a sweep is kept apart
       and taken only when no bounded run exists, and the next band at the next slip is not
       locked out.
     - ``logic/pass_run.sv`` keeps bounded and cut runs apart, and the first delay sweep
       fixes the slip of the run it takes (``doc/logic.rst``,
       ``doc/failures/logic-cut-run-centre.rst``). The fix departs from the finding in one
       point: a cut run counts half its length against a bounded one instead of losing to
       any bounded run, because on the model's reads one or two passing codes past a cut
       run's failing edge showed in 2 of 5 seeds at tt and would have been taken for the
       eye. ``logic/tb/tb_pass_run.sv`` (in ``tests/test_logic.py``) holds a cut run
       longer than a bounded one at each end, equal runs in both orders and a sweep with
       only a cut run; ``tests/test_logicbench.py`` trains ``rd_train`` on ideal bands;
       logic bench case ``early_eye_tt`` puts the tt eye below code 0 and checks that the
       delay is centred in the bounded run. When the trim window reaches an end of the
       range, read training sweeps every delay code once more after the trim and moves the
       delay to a longer run outside the window (``doc/attempts/training_checks_1.rst``), so
       the +3 sigma part at tt trains to code 222 and its codes meet the row training_checks.
       Case ``duty_tt`` still misses and is listed, on the trim that the parts at tt are left
       with (``signoff/pending``).
   * - V5
     - The 3-sigma strobe part rests on one sixteen-draw sigma at the nearest of five part
       codes.
     - serious
     - Estimate the sigma from all the draws at once or from more draws near the trained
       codes, judge the part at the 90 % upper confidence bound, and give the trim the range
       for it.
     - The model pools the sixteen draws' variance over the five part codes and judges each
       part at 3 times the bound sigma · sqrt(15 / chi2(0.10, 15)), 1.325 times the pooled
       sigma, at every code (``model.part_sigma_bound``, ``tests/test_model.py`` with known
       answers for three and sixteen draws and garbled inputs; ``doc/margins.rst``). At ss
       the pooled sigma is 6.18 ps and its bound 8.19 ps (strobe run at 487f32d, schematic).
       The corrector's load drivers have 5-fin pull-downs, so the trim reaches -35.4 to
       +35.1 ps at ss, -26.5 to +28.0 ps at tt and -21.3 to +22.1 ps at ff, at least 4.3 ps
       beyond the bound part at every code (``doc/failures/dcc-trim-range-bound.rst``), and the
       trim ratio resets to 43 for it. The blocks bench realises each judged part at its
       trained delay code as a draw scaled onto the model's deviation there
       (``blocks.realised_part``). In the CI run of 4167624 the margin rows keep 29.5 mV and
       0.174 UI at ss with those parts, and strobe_part_check is met at tt, ss and ff (+0.24,
       +0.90 and +1.61 ps); at 0f92d22 it missed at tt (-2.09 ps), where the logic then
       trained the +3 part in a delay run cut by code 0.
   * - V6
     - Per-run CPU figures count other runs that end beside them in other threads.
     - moderate
     - Each ngspice run's own CPU time, summed once.
     - ``dqslice/spice.py`` reaps every ngspice run with ``os.wait4`` on its own process,
       and each characteriser sums those times (``blocks_*_cpu_s``);
       ``tests/test_spice.py`` holds a known answer with a second child ending beside the
       first, and a test that no characteriser differences the children's totals
       (``doc/failures/run-cpu-across-windows.rst``).
   * - V7
     - The plain ZQ comparator bench aborts at 22.1 ns when run as written.
     - moderate
     - Put the step guides in the deck, or a 10 ps limit in the plain deck.
     - ``benches/zq_cmp_tb.sp`` carries its own step guides, which ``dqslice.zq`` checks
       against the deck's timing; run as written at tt, ss, ff and the four crossings at
       commit 46956ac (``doc/crossed_corners.rst``). A plain 10 ps limit failed at ff.
   * - V8
     - The README's results table is not one run of the current code.
     - moderate
     - The table comes from one CI run of the commit that carries it, named.
     - The README's results tables come from the CI run of 9e669bf, named there, and the
       commits after it change only the README, the docs and the pending list. Each bench's
       CPU minutes in the same run stand beside the architecture's ledger.
   * - V9
     - The logic costs 100 CPU minutes in the flow, with 7,900 of its 13,000 cells in read
       training, most of them trackers that idle through half the sweeps.
     - serious
     - Share the trackers, a serial trim product and one centre adder, levers for the
       router, and the layout fault planted after routing so that its rerun repeats only the
       last steps.
     - Read training shares its trackers (25 to 9), reads the centres through one adder and
       takes the trim product by shift and add: 10,166 cells against 13,258 in the flow's
       synthesis, read training 6,730 against 9,866 in a hierarchical synthesis, at commit
       75a1a95, with the training time under 100 us in every logic-bench case. A free
       placement site on each side of every cell cut the router's pin access from about 3.5
       CPU minutes to 18 s; ABC_AREA gave more cells and is not used (``doc/flow.rst``).
       The flow is the sign-off bench ``flow`` (rows setup_slack, hold_slack and
       route_violations: +24.4 ps, +9.1 ps and 0 in the CI run of 9e669bf, 36.6 CPU
       minutes at three threads), and the layout fault
       ``tests/faults/hold_eco_after_route.patch``, a post-route change through the hook
       before the final report, fails hold_slack by 14.1 ps in a rerun of the finishing
       steps of 1.6 CPU minutes.
   * - V10
     - The locked out-of-reach record of the pad-eye row names text, not records.
     - moderate
     - Three attempt records, one a file, named by the lock.
     - ``doc/attempts/eye_height_1.rst`` to ``eye_height_3.rst``, named by the locked
       limits; the row stands in ``signoff/pending`` as out of reach with its figure.
   * - V11
     - One equaliser stage leaves the time margin on its row.
     - serious
     - Two stages in cascade, with a DC gain of at least 0.8 at ss.
     - The study judges one and two realisable stages at the trained point
       (``doc/ctle_study.rst``), and ``circuits/rx_ctle.sp`` is two stages with a DC gain of
       0.868 at ss. The study also found that two realisable stages with G of at least 0.8
       give at most about 4.4 dB at 4 GHz with the zero at 1.2 to 1.5 GHz; the circuit's
       two stages give 5.7 dB at ss at the default code with a DC gain of 0.868. Its second
       stage has an rvt pair with its loads near 0.14 V, outside the study's stage model of
       0.12 V loads (``doc/ctle.rst``); the difference was not analysed further.
   * - V12
     - The noise cap cannot hold at a DC gain of 0.6.
     - serious
     - Noise at the pad of sqrt(n_ctle² + (1 mV/G)²) at most 1.6 mV rms, with n_ctle from
       .noise and the measured gain.
     - ``ctle_noise_pad_mv_rms`` is that figure, with n_ctle from ``.noise`` (no KLU) at
       the samplers' gates integrated to 40 GHz, and it is the model's Gaussian voltage
       term (``model.LinkModel.receiver_noise_mv``). It misses the cap at ss with 1.71 mV
       (1.30 at tt, 1.11 at ff) and stands in ``signoff/pending`` as a budget row.
   * - V13
     - Bleed sinks at 0.12 V are in triode and compress the gain.
     - serious
     - No bleed sinks; more gain comes from a second stage.
     - ``circuits/rx_ctle.sp`` has resistor loads alone, and its second stage supplies the
       gain; compression on the PRBS is judged by ``ctle_compression_db`` as under U2.
   * - V14
     - The CI ledger undercounted the faults and the lane.
     - moderate
     - Build the ledger from measured runs with each fault priced as the sign-off reruns it.
     - The README gives each bench's and each fault's CPU minutes from one CI run against the
       ledger, with each fault priced as the sign-off reruns it. The circuit fault that moves a
       model row, ``tests/faults/ctle_degeneration_digits.patch`` (the equaliser's stage 2
       degeneration resistor entered as 711 ohm instead of 171), reruns the blocks bench at ss
       and fails margin_voltage (9.9 mV and 0.088 UI at ss in the CI run of 4167624, 36.1
       CPU minutes). The other, ``tests/faults/ctle_boost_bits_swapped.patch`` (the
       boost bits on each other's capacitors), fails row ctle_boost_rise of the short bench
       ``equaliser`` (``python3 -m dqslice.ctle --rows``, about 8 CPU s at ss): -0.72 dB
       against 0.2 dB. The sampler and ZQ comparator seeds run four at a time, and the trim
       sweep and the part draws start beside the delay sweep, so that the blocks bench's
       rerun alone is short; the blocks bench itself stays above the ledger's 22 CPU minutes a
       corner and stands in ``signoff/pending`` (budget_block_cpu), as does CI's total of
       254.6 CPU minutes in that run against 240 (budget_ci_cpu); in the CI run of e623fb0,
       with the same circuits, the fault failed margin_voltage at 9.9 mV again, its rerun
       took 38.5 CPU minutes and CI's total was 267.1 (48.2 and 290.1 in the CI run of
       709d7dc, the same code but the README).

Findings on drift tracking
--------------------------

The plan for following the drift after training was read by arithmetic on the probes of the
built strobe path at tt and on the model files. Tracking is now built (``doc/drift.rst``):
training's band choice and the tracking update in ``rd_train``, the update scheduling in
``track_ctrl``, the drift runs in the blocks bench (``dqslice/drift.py``) and the model moved
by them (``LinkModel.moved``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A window of plus and minus W codes around the code in use cannot hold a run that has
       moved, so every update falls back to full training.
     - serious
     - The update tracks the two stored failing edges, each in a window of plus and minus E
       codes, with E covering the move between timer updates and two steps.
     - ``tests/test_logicbench.py`` runs ``rd_train`` in Icarus (``tb_rd_train_track.sv``):
       a moved run is followed and its edges stored, an edge moved by 7 codes at E = 4 is
       lost with nothing changed. The logic bench cases ``crossing_tt``, ``crossing_ss``,
       ``crossing_ff``, ``crossing_ss_part`` and ``crossing_ff_part`` follow the whole
       temperature range in one-degree steps with no lost track, and the blocks bench runs
       the same crossing for both judged strobe parts at every corner
       (``update_track_lost``). ``past_window`` and ``at_once_ss`` move the temperature by
       20 and 115 °C at once and are recovered by full training.
   * - W2
     - The short-delay preference puts runs where the move cuts them at a range end, and the
       model's bands lay two UI apart.
     - serious
     - A band qualifies when its run widened by M on either side stays inside the range; the
       lowest qualifying band is taken, else the one with most room; an update may step one
       band with the slip changed by one; the model gives the band one UI away at the next
       slip.
     - The model's band at the next slip is pinned in ``tests/test_model.py`` (a shift of one
       UI reads at slip plus or minus one, and a copy with the sign swapped fails). The band
       choice and the band step are pinned by the Icarus word-driver and tracking tests in
       ``tests/test_logicbench.py``, and the logic bench's checks judge every trained code
       against the band that the rule takes (``check_training``). An update whose lone-zero
       window reaches an end of the range keeps its trim
       (``doc/failures/logic-update-edge-noise-and-range-end.rst``).
   * - W3
     - With the trim sweep and ZQ inside the update, an update takes about 16 µs at ss
       against 10 µs, and a ZQ pause time-out halts the byte while the bus is held.
     - serious
     - The odd-timing change is read from the update's own pass and moves the trim with no
       sweep; ZQ reruns on the timer outside the bus hold; in mission a ZQ failure flags and
       keeps the last pair; an update takes at most 5 µs.
     - Row ``update_time`` (the longest update of the blocks bench's crossings, at most
       5 µs). The Icarus test of a moved odd timing moves the trim by the right steps, and
       copies with the scale halved or the groups unswapped fail. ``tests/test_logic.py``
       runs ``track_ctrl`` with a ZQ rerun in mission that fails and keeps the pair and
       mission. Row ``drift_impedance`` is the impedance after ZQ runs again on transistors
       at the other temperature.
   * - W4
     - An update started at a commanded supply step sweeps while the supply still moves and
       centres off the settled point.
     - serious
     - The update after a commanded step waits for the settled report and a quiet time;
       mission reads wait from the command until it ends; a new step or ZQ stop restarts its
       sweep.
     - Logic bench cases ``vdd_step_tt`` (reads held from the step, ZQ run again and the
       update at least 500 cycles after the settled report, the lost track recovered by full
       training before the kept read is served), ``update_in_zq_pause`` (restarts),
       ``update_in_read``, ``update_in_training`` and ``reset_in_update``, and the Icarus
       tests of ``track_ctrl`` in ``tests/test_logic.py``.
   * - W5
     - The drift left after and between updates is not budgeted, and a model moved by the
       figures at the trained codes is 4 to 5 ps off at the codes that the updates reach.
     - serious
     - The move is measured at the codes that the updates land on and the judged parts are
       realised on transistors there; the margin rows are judged over a whole-range crossing
       in timer-spaced steps; the datasheet gives the longest timer interval.
     - Rows ``drift_margin_voltage`` and ``drift_margin_time`` judge both judged parts at ss
       at every step of the crossing, on the codes before and after each update, on the
       model moved there. The blocks bench probes the nominal path at the landing codes at
       both ends (``landing_model_error_ps``) and realises the judged parts on transistors
       there at the far temperature (``landed_trim_margin_ps``). ``doc/drift.rst`` gives the
       longest timer interval and the strobe supply's noise limit.
