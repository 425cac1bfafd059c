Link model
==========

The link model estimates the read margin of the whole byte at 1e-12 from pulse responses and
tables that the transistor benches measure at one corner. It also plays the analog side of
the logic: it answers the ZQ loop's comparator decisions and the read training's bursts. It
is pure Python in ``dqslice/model.py`` and runs no simulator. Every figure it gives is a model
estimate.

Inputs
------

You build a model with ``LinkModel(pulses, zq, strobe, sampler, corner_params, ctle)``. Each table
can be the dataclass of the same name in ``dqslice/model.py``, a bench's own dataclass with
the same fields, or a plain dict. ``corner_params`` holds the corner header's parameters and
may name the ``corner`` and the ``loss_db`` at which the pulses were taken (7 dB unless
given).

========  ======================================================================================
table     fields used
========  ======================================================================================
Pulses    ``dt_ps``, ``read_victim``, ``read_aggressors`` (two), ``read_zero_v``,
          ``read_reference_ps``, and the ``write_*`` fields, which are stored but not analysed
ZQ        ``vddq``, ``ref_v``, ``pd_node_v`` (128), ``pu_node_v(pd_code)`` (128 for each
          pd code), ``cmp_offset_mv_3sigma``, ``cmp_noise_mv_rms``,
          ``cmp_up_when_input_above_ref``
Strobe    ``delay_ps`` (256), ``odd_ps`` (256), ``duty_error_ps_worst``, ``drift_ps``,
          ``duty_code``, ``dcc_even_ps`` (63), ``dcc_odd_ps`` (63), ``part_codes``,
          ``part_odd_ps`` (a list for each draw)
Sampler   ``offset_e_mv`` (16 or none), ``offset_o_mv`` (16 or none), ``offset_diff_3sigma_mv``,
          ``aperture_ps``, ``noise_mv_rms``, ``vref_v`` (128)
CTLE      ``dc_gain``, ``noise_pad_mv_rms``, ``kick_mv``, ``boost_code``; none for a flat
          receiver
========  ======================================================================================

With the read equaliser (``rx_ctle``) in front of the samplers, the blocks bench takes the read
pulses at its differential output, on transistors, and divides them by its DC gain measured
from a VREF step (``pulses.referred``), so that every voltage of the model stays a pad
voltage and a margin is in VREF volts. ``read_zero_v`` is then the pad's zero level. The
samplers' offsets are measured at the pad through the equaliser, so they already hold its
offset and are divided by its gain. Its own terms in the budget are the Gaussian noise at the
pad, ``noise_pad_mv_rms`` = sqrt(n_ctle² + (1 mV/G)²) with n_ctle from ``.noise``, which
replaces the samplers' 1 mV, and ``kick_mv``, the samplers' kick left at each other's
aperture, which adds to the bounded voltage terms. The samplers' aperture is measured at the
equaliser's output, where the pulses are taken.

Each pulse is a list of pad voltages every ``dt_ps``, taken less the all-zero level, with its
own launch at time zero. The aggressor pulses are the crosstalk at the victim pad for a one-UI
pulse on each neighbour, launched at the same instant as the victim's bit.
``read_reference_ps`` is the RDQS pad crossing that belongs to the victim's launch, on the
same axis. The model resamples every pulse to 500 points a UI (0.25 ps) and takes it as zero
before its first sample and after its last, so a pulse must have settled to within 5 % of
its peak by its end. A missing field, a wrong length, a value that is not finite, a pulse
shorter than 4 UI or one that has not settled raises ``ModelError``.

``duty_code`` is the delay code of the worst nominal duty error. ``dcc_even_ps[c + 31]`` and
``dcc_odd_ps[c + 31]`` are the shifts of the clk_e and the clk_o rise at trim code c against
code 0 with nominal transistors. A negative code moves clk_e and a positive one clk_o. Both
must be 0 at code 0, and ``dcc_odd_ps`` less ``dcc_even_ps`` must rise with the code.
``part_codes`` are the delay codes, ascending, at which the strobe's mismatch draws were
measured with the trim at 0. ``part_odd_ps[k][i]`` is draw k's ``odd_ps`` at
``part_codes[i]`` less the nominal one there. Every draw has a value at every part code, and
a sigma needs at least two draws. A model without mismatch draws (the lane bench's
nominal-only run) has both lists empty, no sampler offsets, and it may have an
``offset_diff_3sigma_mv`` and a comparator offset of 0. Anything else raises ``ModelError``.
A model file in the old format, with ``duty_dev_ps`` or ``dcc_shift_ps`` in its strobe
tables, raises ``ModelError`` that says so, and ``make model-data`` writes the new one.

Peak-distortion eye
-------------------

Signalling is unipolar. The pad sits at v0 (``read_zero_v``) for all zeros and a one adds the
victim pulse h. With the main cursor at time t, the cursors are h_k = h(t + k UI), and each
aggressor's cursors are x_k = x(t + k UI). The inner eye at t is

* worst one: v0 + h_0 + sum over k != 0 of min(0, h_k) + sum over both aggressors and all k of min(0, x_k)
* worst zero: v0 + sum over k != 0 of max(0, h_k) + sum over both aggressors and all k of max(0, x_k)

An aggressor toggles between 0 and 1 as the victim does, so each of its cursors can only
add itself or nothing. The victim's own UI is the window of one UI that holds the most
pulse area, and t runs over that window and a few UI either side. ``pda_eye()`` returns the
height at the best phase and the width at that phase's mid level.

Sampling instants
-----------------

The strobe delay is common to the byte. A strobe part is named by a sigma multiple s
(``part_sigma``). At delay code n and trim code c, its clk_e sampler decides at

    t_e = read_reference_ps + delay_ps[n] + aperture_ps + dcc_even_ps[c + 31]

and its clk_o sampler at

    t_o = t_e + 1 UI + odd_ps[n] + (dcc_odd_ps - dcc_even_ps)[c + 31] + dev_s(n)

The odd timing error of the part is d = t_o - t_e - 1 UI (``duty_ps(n, c, s)``). For the
nominal part (s = 0) dev is 0. For any other s, dev_s(n) = mean(n) + s sigma(n), where mean
and sigma are the mean and the sample sigma (ddof 1) of the draws at each part code,
interpolated linearly in delay code between the part codes and held flat outside them
(``part_dev_ps(n, s)``). ``judged_parts()`` returns +3 and -3, or 0 alone for a model
without draws. Each instant is moved by whole UIs to lie within half a UI of the centre of
the victim's own window, because every bit sees the same strobe phase one UI later.
``ideal_trim(n, s)`` is the trim code that leaves the smallest abs(d), the one nearest 0 on
a tie, and ``trim_step_ps`` is the mean step of ``dcc_odd_ps - dcc_even_ps``.

The eight bits share the pulse and the strobe. They differ in their VREF codes and their
sampler offsets. Bit b takes the measured offsets of mismatch seed b + 1 (seeds 1 to 8), not
a fresh draw, and a model without sampler draws takes them as 0. An offset is input-referred: a sampler decides one when its input exceeds its
reference plus its offset.

Budget
------

The budget is added to the peak-distortion eye at the trained point. Bounded terms add
linearly. Gaussian terms add in rss and are taken at Q = 7.03, one-sided for 1e-12.

==========================  =============================================  ========  ==============
term                        value                                          kind      domain
==========================  =============================================  ========  ==============
random jitter               1.5 ps rms                                     Gaussian  time
deterministic jitter        5 ps dual Dirac, so 2.5 ps each side           bounded   time
strobe drift over a burst   ``drift_ps`` on the side it moves the instant  bounded   time
receiver noise at the pad   ``noise_pad_mv_rms`` with an equaliser, else   Gaussian  voltage
                            1 mV rms or ``noise_mv_rms`` when larger
edge sampler difference     half of ``offset_diff_3sigma_mv``              bounded   voltage
samplers' kick              ``kick_mv`` of the equaliser table, else 0     bounded   voltage
==========================  =============================================  ========  ==============

The odd timing error d that the trim leaves a part is not a term. It is placed in the part's
clk_o instant, so it costs margin once, at that edge. The delay and VREF code steps are not
terms either, because the margins are taken at the trained codes. A positive drift (clk_e
later at the first data edge than once settled) lets a sampler trained at t decide as late
as t + drift, so it erodes the late side only, and a negative drift erodes the early side.
The drift is not halved because a mission burst need not match the training burst.
``duty_error_ps_worst`` is still read and written, but the budget does not use it.

The decision level of bit b is vref_v[code_b] plus the mean of its two samplers' offsets.
The half-difference between them, which no VREF code can remove, is the budget's
sampler-difference term.

Contour and margins
-------------------

The 1e-12 contour is built from the worst-one boundary T(t) and the worst-zero boundary
B(t) in three steps:

1. Each boundary is eroded by the bounded time terms, T_b(t) = min of T over t - early to
   t + late, and B_b(t) = max of B over the same span. early is half the deterministic
   jitter plus a negative drift's size, and late is half the deterministic jitter plus a
   positive drift.
2. Each is moved inward by the bounded voltage terms V_bounded.
3. Each is moved inward by Q sqrt(sigma_v^2 + (s sigma_t)^2), where s is the boundary's
   slope (V/ps). On the flat top this is the noise alone, and on a flank random jitter
   costs voltage.

The voltage margin is the vertical distance from the bit's decision level to the contour at
the trained instant, the worse of above and below. The time margin is the horizontal
distance from the trained instant to the contour at the decision level, the worse of early
and late. A point outside the contour gives a negative time margin, the distance to the
nearest open point at that level, or -0.5 UI when there is none within a UI.
``margins(vref_codes, delay_code, dcc_code, part_sigma)`` returns the worst of both over
the eight bits and both edges, in mV and UI, with a per-bit and per-edge list.

The margin rows judge the strobe parts of ``judged_parts()``, each at the codes that the
logic trained for it. ``judged_margins(points)`` takes a dict from each judged part to its
``(vref_codes, delay_code, dcc_code)`` and returns the worst voltage margin, the worst time
margin, and each part's own pair. ``best_margins()`` does the same with each part at its
``best_point``. The lane's codes come from the nominal part.

Training answers
----------------

``answers(seed)`` returns the object that the logic's cocotb bench calls. Every draw comes
from one numpy generator seeded by the caller, so a run repeats exactly.

========================================  ==================================================================
member                                    behaviour
========================================  ==================================================================
``zq_decide(mode, code, pd_code)``        1 when the comparator's ``up`` output is high. In ``'pd'`` mode
                                          the input is ``pd_node_v[code]``, in ``'pu'`` mode
                                          ``pu_node_v(pd_code)[code]``. The input is compared with
                                          ``ref_v`` plus the comparator's offset plus a noise draw.
``zq_present``                            False puts the pd-mode input at VDDQ, as with no RZQ
``training_read(vref, delay, trim,``      eight lists of 32 bits, aligned with ``TRAINING_PATTERN`` (burst
``burst)``                                0) or ``TRIM_PATTERN`` (burst 1), at the logic's trim code (0
                                          unless given), read at the delay code's own slip
``training_stream(vref, delay, trim,``    eight lists of 48 bits, the burst ``slip_at(delay, trim)`` bits
``burst)``                                in, the idle bus around it decided on the waveform
``slip_at(delay, trim)``                  the slip at which a delay code's band is read, which can lie
                                          outside 0 to 15
``read_slip``                             0 to 15, the slip of the band that holds delay code 255 (nominal
                                          strobe, trim 0, eye in place)
``part_sigma``                            the strobe part whose reads these are, 0.0 (nominal) unless set
``on_even_sampler(delay, trim)``          for each burst bit, True when clk_e decides it, at ``read_slip``
                                          or at the slip of the delay code given
``eye_offset_ps``, ``vref_offset_mv``     move the eye later in time and up in voltage
``corner``, ``ui_ps``                     corner name and 125 ps
========================================  ==================================================================

The comparator's offset is drawn once for each answers object from a normal distribution
whose sigma is a third of ``cmp_offset_mv_3sigma``. Each decision adds a draw of
``cmp_noise_mv_rms``. With ``cmp_up_when_input_above_ref`` true, ``up`` is high when the input
is above its level. The decision is the comparator's output in both modes. Because a higher
pull-up code raises the pu-mode input, the pull-up code must fall when that input is above
its level.

Bit b's training burst is ``training_burst(b)``: a lone one, ones up to a lone zero at bit
30 (even bits) or 29 (odd bits), then ones, bit 0 first in time (``BFFF_FFFD`` and
``DFFF_FFFD``). The lone one after the idle bus and the lone zero after a long run of ones
hold the worst cases of the pulse's long positive tail. Its trim burst,
``training_burst(b, 1)``, is the same burst one bit earlier with a one after it
(``DFFF_FFFE`` and ``EFFF_FFFE``), so its lone zero (``lone_zero(b, 1)``) lands on the
other sampler with the same bits before it. For a training read, the model
builds each bit's pad waveform by superposition with zeros before the pattern, and takes
the patterns of bits b - 1 and b + 1 (modulo 8) as its two aggressors. The strobe's edges fill the
read words in turn from the first edge after the static preamble, clk_e edges at even
positions and clk_o edges at odd ones, and each edge decides the bit whose window it falls
in, against the bit's VREF plus that sampler's offset plus a 1 mV rms noise draw. A strobe
k UI later therefore decides bits k places on, and the burst is read k bits earlier, as in
the lane. Every band of delay codes passes, each at its own slip, and bands one UI apart
are read one bit apart. A burst read at slip s puts bit j on clk_e when s + j is even.

Reach
-----

``reach_db()`` finds the largest trace loss at 4 GHz at which both margins of every judged
part are positive. For each
loss L the read pulses are multiplied in frequency by H_L(f) / H_7(f), the ratio of the
bench trace's S21 at L to that at 7 dB, from ``channel.design`` and ``channel.ladder_s21``.
The ratio is tapered to zero between 16 and 24 GHz, below the ladder's cut-off. Each judged
part's codes are then re-centred on the code grids by ``best_point(s)``, and the worse of the
parts' margins is taken (``margin_at_loss``).
The search bisects 12 times between 1 and 20 dB. It returns 20 dB when the margins hold
there, and 0 dB when they fail at 1 dB. This is the best-point reach, which the blocks bench
prints as ``reach_best_point_db``.

The reach row itself is judged where the logic trains (``training.trained_reach``). At each
loss the logic brings both judged parts up again on the rescaled model, and the loss passes
when both parts' margins at their own trained codes are positive. A loss at which a bring-up
fails its own checks fails. The search bisects 7 times between 5 and 16 dB after both ends,
and the blocks bench prints the result as ``reach_db`` with the losses tried. The trained
point lies below the best point on a boosted eye, which puts the widest vertical opening on
its flank, so the two reaches differ.

Note that the ratio is that of the bare trace between 40 ohm ports. It leaves out how the
pads, the termination and the driver interact with a longer trace, and it scales the
crosstalk pulses by the same ratio. The reach is therefore an estimate that is good near
7 dB and grows less certain further from it.

``best_point(part_sigma)`` returns VREF codes, a delay code and a trim code. At each delay
code it takes the trim from ``ideal_trim``, then the delay code in the middle of the run of
codes with the widest vertical contour opening at both edges, and the VREF code nearest that
opening's middle less each bit's offset. It is used for the best-point reach and the
receiver bound. The logic's trained codes are the ones the margin and reach rows use. ``receiver_bound()`` takes the best
point with no sampler offsets, no strobe draws, no odd timing error at any trim and no
drift.

Lane agreement
--------------

``lane_eye_mv(read_bits, aggressor1_bits, aggressor2_bits, aggressor_offsets_ui)`` builds the
model's waveform of the lane's own read pattern and aggressor streams by superposition and
folds it as the lane folds its transistor waveform (``measure.fold_eye``, height at the best
phase). Aggressor bits start at the victim's bit 0 unless an offset in UI is given, as in
the lane's read burst. With an equaliser the model's height is multiplied by its DC gain and
compared with the transistor eye of the equaliser's differential output, where the samplers
decide, so the agreement row is taken there. The lane still prints the pad eye, which the
pad-eye rows judge.

Pad capacitance
---------------

``pad_capacitance_study(ip_ff, plan_ff)`` shows what the IP's pad capacitance costs. It
rescales the read pulses from 200 fF plus ``ip_ff`` at the receiving pad to 200 fF plus
``plan_ff`` by the ratio of 1 + Gamma of a 40 ohm termination in parallel with each
capacitance on a matched 40 ohm line. It returns the eye, margins and reach for both. The
same caveat as for reach applies, and reflections from the far end are left out.

Files
-----

``to_json(path, generated_by)`` writes every table, and ``LinkModel.from_json(path)`` reads it
back. The pu-mode ZQ table is stored as 128 rows of 128 values, rounded to 0.1 uV. A model
with ZQ tables alone (``LinkModel.for_zq``) answers ZQ decisions and raises on anything else.
The per-corner files ``dqslice/data/model_tt.json``, ``model_ss.json`` and ``model_ff.json``
are written by ``python3 -m dqslice.blocks --corner C --model-only``.

Synthetic models
----------------

``synthetic(corner)`` gives a model for tt, ss or ff that no bench measured. It serves the
logic bench until the per-corner files exist. Its pulse is a Gaussian edge (sigma 34, 36 and
32 ps at tt, ss and ff) with a quarter of the step in a 120 ps tail and a 20 % reflection
240 ps later, settling to VDDQ/2. Its crosstalk is the pulse's slope times 0.012 UI and
0.008 UI, inverted. The delay table is linear from 0 ps to 298, 415 and 227 ps. The sampler
offsets are drawn with sigma 2 mV from a fixed seed, and the ZQ nodes cross the comparison
level just above the codes that the lane's plain search found (pd 57, 99 and 37, pu 48, 110
and 27 at tt, ss and ff). The trim moves the odd timing by a straight line of 0.55, 0.75 and
0.45 ps a code, a negative code moving clk_e and a positive one clk_o, and ``duty_code`` is
128. Sixteen strobe draws at delay codes 0, 64, 128, 192 and 255 lie -1.0, -2.6 and -0.8 ps
from the nominal odd timing on average, with a sample sigma that grows linearly from 2.5, 5.0
and 1.8 ps at code 0 to 3.5, 6.2 and 2.5 ps at code 255. The figures below are from
``python3 -m pytest -q tests/test_model.py`` and the functions named, on these synthetic
models only.

=======================================  ===========  ===========  ===========
figure (synthetic model)                 tt           ss           ff
=======================================  ===========  ===========  ===========
peak-distortion eye                      80.7 mV      71.3 mV      90.4 mV
eye width at mid level                   0.694 UI     0.677 UI     0.709 UI
eye of the lane's 128-bit pattern        83.1 mV      73.7 mV      92.7 mV
nominal part at ``best_point()``         28.3 mV      24.4 mV      32.8 mV
                                         0.209 UI     0.199 UI     0.218 UI
+3 sigma part at its best point          27.9 mV      24.2 mV      32.7 mV
                                         0.212 UI     0.201 UI     0.217 UI
+3 sigma part at the same codes, trim 0  22.2 mV      14.1 mV      29.8 mV
                                         0.138 UI     0.088 UI     0.188 UI
-3 sigma part at its best point          27.9 mV      24.4 mV      32.5 mV
                                         0.212 UI     0.199 UI     0.222 UI
-3 sigma part at the same codes, trim 0  22.5 mV      11.0 mV      28.9 mV
                                         0.141 UI     0.066 UI     0.176 UI
reach (worst judged part)                10.09 dB     9.85 dB      10.41 dB
reach with 60 fF at the pad              10.19 dB     9.97 dB      10.53 dB
=======================================  ===========  ===========  ===========

Tests
-----

``python3 -m pytest -q tests/test_model.py`` runs in a few seconds. It checks the eye against
a pulse of known cursors and against every pattern of a short unipolar victim and two
aggressors, the contour and both margins against hand-worked trapezoid eyes, the training
pattern against ``prbs7_gen`` in Icarus, the answers, reach, the JSON round trip, and that
garbled or missing inputs raise. The budget tests check the contour of a hand-made trapezoid eye for each term, that a term
moved by a known amount moves the margin by that amount, that a drift of each sign erodes
its own side, and the margins of a square eye against a hand count with each term once. The
trim and part tests check both instants at trim codes of both signs, a part's deviation
against hand-made draws (mean, sample sigma, interpolation and the flat ends), the trim that
``best_point`` picks for each judged part, that the worst of the judged parts is taken in
either order, that each bit's lone zeros of the training and trim bursts centre (odd
timing)/(delay step) codes apart on clk_e and clk_o, and that a nominal-only model loads,
trains and writes itself back. Missing, short, unordered or non-finite trim and part tables
and a model file in the old format raise.
