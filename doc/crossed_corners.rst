Crossed corners
===============

The locked corners pair slow transistors with high temperature, low supplies and slow
passives (ss), and fast transistors with low temperature, high supplies and fast passives
(ff). The specification allows every supply within 5 % of nominal, -10 to 105 C, and
passives from 0.8 to 1.2 (resistors) and 0.9 to 1.1 (capacitors), so other pairings are
legal parts too. Four crossings take the locked pairings apart. They live in
``dqslice/crossings.py`` and leave the locked corners as they are.

================  ===========  ======  =====  ======  =========  =========  ==========
crossing          transistors  temp    vdd    vddq    res_scale  cap_scale  zq_ref_ohm
================  ===========  ======  =====  ======  =========  =========  ==========
ss_cold           ss           -10 C   0.665  0.475   1.2        1.1        237.6
ff_hot_low        ff           105 C   0.665  0.475   0.8        0.9        242.4
ss_fast_passives  ss           105 C   0.665  0.475   0.8        0.9        237.6
ff_slow_passives  ff           -10 C   0.735  0.525   1.2        1.1        242.4
================  ===========  ======  =====  ======  =========  =========  ==========

Each crossing starts from a locked corner and overrides the values that differ. Its
header has the same form as a corner header, with the same model files, and every value
is held to the specification's ranges when the header is written. The bench around each
block (sources, pads, channel) stays nominal, as at the locked corners.

Running the crossings
---------------------

You run one bench at one crossing with::

    python3 -m dqslice.runbench benches/ser4_tb.sp --crossing ss_cold

To run several benches at every crossing, one ngspice at a time, and hold each figure to
its budget, use::

    python3 -m dqslice.crossings --bench ser4_tb,retimer_tb --revision HEAD

``--crossing`` takes a list of crossings or locked corners, and ``--revision`` takes the
benches and circuits from a git revision instead of the working tree. Every run goes to
``build/cross/BENCH/CROSSING`` and is appended to ``build/cross/results.json`` with its
figures, its verdicts, its CPU time and a hash of its deck and cells. A run that fails
counts as a miss, and the command exits with 1 when anything missed.

The crossings are a manual check. They are not part of CI or of the sign-off.

Benches and budgets
-------------------

One bench was run for each block, the shortest that covers it. The CPU time of each was
taken at tt first.

============  =========================  ========  ====================================================
bench         blocks                     tt CPU    budget held at a crossing
============  =========================  ========  ====================================================
lvstl_drv_dc  lvstl_drv, odt, legs       17 s      36 to 44 ohm at 0.25 V, code 1 to 126, half LSB 1 %
ser4_tb       ser4, qclk_buf             160 s     dout 20 to 80 % edge 20 ps, no bit error, qclk phase 2 ps
sampler_tb    sampler, vref_dac          68 s      every decision right, clock-to-q at 5 mV 75 ps
vref_dac_tb   vref_dac                   68 s      span 0.1 to 0.4 VDDQ within a step, step 1.25 mV,
                                                   monotonic, settling 30 ns
retimer_tb    retimer                    93 s      no bit error in 12 nibbles with the divider started
                                                   each way
dqs_path_tb   dqs_rx, dly_coarse,        523 s     delay step 6 ps (joins and mean fine step), range
              dly_fine, dqs_buf                    1.25 UI, duty-cycle error 1.5 ps
zq_cmp_tb     zq_replica, zq_cmp         11 s      offset of seed 1 within 1.5 mV
============  =========================  ========  ====================================================

The impedance and delay budgets are the specification's binding rows. The rest are the
block budgets of the architecture. ``lvstl_drv_tb`` (a driver transient) and
``sampler_mismatch_tb`` (16 seeds) were neither timed nor run. ``lvstl_drv_dc`` finds its own codes by a plain search for 40 ohm at each
crossing, so its impedance stands for a part that has been recalibrated. The impedance
at codes held from a locked corner is given further down.

``zq_cmp_tb`` draws one seed, so its offset is a single draw against a 3-sigma limit. It
shows that the comparator resolves at the crossing, not that the offset budget holds.

The deck as first committed set a 100 ps step limit that held only with the step guides
that the blocks bench inserted, so run as written it stopped at 22.1 ns with a time step too
small on ``zq_pin``. The guides now stand in the deck itself. Run as written at commit
46956ac it gave offsets of 0.344, 0.318, 0.358 and 0.304 mV at ss_cold, ff_hot_low,
ss_fast_passives and ff_slow_passives (schematic), each run 5.4 to 6.4 CPU s of its own
process. The table below keeps the earlier runs.

Results
-------

The benches and circuits are those of commit 78c15de, except ``zq_cmp_tb`` with
``zq_replica`` and ``zq_cmp``, which were taken from the working tree before they were
committed (deck and cells hash 52c1bc86d03c in ``results.json``), and ``lvstl_drv_dc``,
which ran from the working tree while its deck and the driver's cells matched that commit.
Every row was run with
``python3 -m dqslice.crossings --revision 78c15de --bench BENCH``, which runs the four
crossings in turn (``zq_cmp_tb`` without ``--revision``). Every figure is from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 8 8

   * - crossing
     - bench
     - figures
     - result
     - CPU
   * - ss_cold
     - lvstl_drv_dc
     - pull-up 39.9, pull-down 40.1, termination 40.1 ohm at codes 97 / 85, half LSB 0.16 / 0.27 %
     - pass
     - 19 s
   * - ff_hot_low
     - lvstl_drv_dc
     - 39.9, 39.8, 39.8 ohm at codes 36 / 48, half LSB 0.76 / 0.70 %
     - pass
     - 17 s
   * - ss_fast_passives
     - lvstl_drv_dc
     - 40.1, 39.9, 39.9 ohm at codes 55 / 73, half LSB 0.53 / 0.45 %
     - pass
     - 16 s
   * - ff_slow_passives
     - lvstl_drv_dc
     - 39.9, 40.1, 40.1 ohm at codes 55 / 51, half LSB 0.19 / 0.43 %
     - pass
     - 15 s
   * - ss_cold
     - ser4_tb
     - edges 8.1 / 7.6 ps, 0 errors in 80 bits, qclk phase error 0.60 ps
     - pass
     - 161 s
   * - ff_hot_low
     - ser4_tb
     - 6.7 / 6.3 ps, 0 errors, 0.42 ps
     - pass
     - 196 s
   * - ss_fast_passives
     - ser4_tb
     - 10.0 / 9.1 ps, 0 errors, 0.31 ps
     - pass
     - 174 s
   * - ff_slow_passives
     - ser4_tb
     - 5.0 / 4.9 ps, 0 errors, 0.35 ps
     - pass
     - 132 s
   * - ss_cold
     - sampler_tb
     - no operating point, the run stops
     - miss
     - 6 s
   * - ff_hot_low
     - sampler_tb
     - 0 of 52 decisions wrong, clock-to-q 47.9 ps
     - pass
     - 79 s
   * - ss_fast_passives
     - sampler_tb
     - 0 wrong, 70.8 ps
     - pass
     - 91 s
   * - ff_slow_passives
     - sampler_tb
     - 0 wrong, 38.1 ps
     - pass
     - 78 s
   * - ss_cold
     - vref_dac_tb
     - no operating point, the run stops
     - miss
     - 6 s
   * - ff_hot_low
     - vref_dac_tb
     - span 0.1000 to 0.3998 VDDQ, monotonic, largest step 1.45 mV, settling 17.8 ns
     - miss (step)
     - 69 s
   * - ss_fast_passives
     - vref_dac_tb
     - 0.1000 to 0.3997 VDDQ, monotonic, 1.61 mV, 20.9 ns
     - miss (step)
     - 75 s
   * - ff_slow_passives
     - vref_dac_tb
     - 0.1000 to 0.3995 VDDQ, monotonic, 1.93 mV, 25.3 ns
     - miss (step)
     - 79 s
   * - ss_cold
     - retimer_tb
     - 0 errors in 12 + 12 nibbles
     - pass
     - 103 s
   * - ff_hot_low
     - retimer_tb
     - 0 errors
     - pass
     - 102 s
   * - ss_fast_passives
     - retimer_tb
     - 0 errors
     - pass
     - 88 s
   * - ff_slow_passives
     - retimer_tb
     - 0 errors
     - pass
     - 78 s
   * - ss_cold
     - zq_cmp_tb
     - offset 0.34 mV, noise 0.047 mV rms, preamp gain 56
     - pass
     - 13 s
   * - ff_hot_low
     - zq_cmp_tb
     - 0.32 mV, 0.061 mV rms, gain 31
     - pass
     - 11 s
   * - ss_fast_passives
     - zq_cmp_tb
     - 0.36 mV, 0.064 mV rms, gain 29
     - pass
     - 12 s
   * - ff_slow_passives
     - zq_cmp_tb
     - 0.30 mV, 0.045 mV rms, gain 77
     - pass
     - 13 s
   * - ss_cold
     - dqs_path_tb
     - range 375 ps (3.00 UI), worst join 0.16 ps, mean fine step 1.57 ps, mean coarse step 23.5 ps, duty-cycle error +2.8 ps
     - miss (duty)
     - 501 s
   * - ff_hot_low
     - dqs_path_tb
     - 279 ps (2.23 UI), 0.39 ps, 1.14 ps, 17.5 ps, +1.0 ps
     - pass
     - 428 s
   * - ss_fast_passives
     - dqs_path_tb
     - 403 ps (3.23 UI), 0.91 ps, 1.62 ps, 25.3 ps, +3.1 ps
     - miss (duty)
     - 454 s
   * - ff_slow_passives
     - dqs_path_tb
     - 232 ps (1.86 UI), 0.41 ps, 0.99 ps, 14.6 ps, -0.8 ps
     - pass
     - 478 s

For reference, the same benches at tt give 40.1 / 40.1 / 40.1 ohm at codes 48 / 57, edges
of 6.7 / 6.4 ps, a clock-to-q of 51.1 ps, a largest VREF step of 1.74 mV with 22.4 ns
settling, and a strobe delay range of 298 ps (2.39 UI) with a worst join of 0.05 ps and a
mean fine step of 1.24 ps. The duty-cycle error at tt is already +1.55 ps at fine code 15, so
the duty-cycle budget is missed at tt too. The zq_cmp_tb offset at tt is 0.33 mV.

The CPU time of the whole set is 870 to 910 s a crossing (808 s at ss_cold, where two runs
stopped early), about half of it in ``dqs_path_tb``.

Rerun after the receiver changes
--------------------------------

The sampler, the VREF DAC and the strobe receiver changed after the runs above (see the
failure notes on the samplers' even and odd split, on VREF settling and on the strobe
receiver's headroom), and ``sampler_tb`` and ``dqs_path_tb`` were rebuilt on the lane's
networks. Their benches were run again at every crossing with
``python3 -m dqslice.crossings --bench sampler_tb,vref_dac_tb --revision 620f22c`` and
``--bench sampler_tb,dqs_path_tb --revision 0ea93f8``. ``sampler_tb`` now holds the
termination at the pull-down code that ZQ calibration finds at the crossing (85, 48, 73
and 51, from the ``lvstl_drv_dc`` runs above), because a part is calibrated where it
runs. With the codes of the locked corners instead (the first of the two runs), it
judged too few decisions near the threshold at ff_hot_low and ss_fast_passives and
printed no verdict, which counts as a miss. Every figure is from the schematic.

================  ============================================  ============================================  ==========================================
crossing          sampler_tb (0ea93f8)                          vref_dac_tb (620f22c)                         dqs_path_tb (0ea93f8)
================  ============================================  ============================================  ==========================================
ss_cold           0 wrong, clock-to-q 64.1 ps, 202 s            span 0.1000 to 0.4000 VDDQ, step 1.136 mV,    range 3.01 UI, worst join 0.15 ps,
                                                                settling 20.5 ns, 230 s                       duty -11.75 ps, miss, 134 s
ff_hot_low        0 wrong, 45.4 ps, 167 s                       0.1000 to 0.4000, 1.123 mV, 12.0 ns, 223 s    2.25 UI, 0.71 ps, -10.67 ps, miss, 145 s
ss_fast_passives  0 wrong, 66.0 ps, 178 s                       0.1000 to 0.4000, 1.123 mV, 14.2 ns, 218 s    3.24 UI, 1.22 ps, -10.38 ps, miss, 123 s
ff_slow_passives  0 wrong, 38.2 ps, 191 s                       0.1000 to 0.4000, 1.248 mV, 17.6 ns, 232 s    1.87 UI, 0.18 ps, -10.69 ps, miss, 122 s
================  ============================================  ============================================  ==========================================

Every sampler decision is right and every VREF figure holds at every crossing, so the
two misses of the VREF DAC below are mended. ``dqs_path_tb`` now counts its edges from
the first toggle and measures the fourth strobe period after a static preamble, so its
duty-cycle figure holds 3 to 9 ps of settling and is read at code 255. The same bench
reads -10.21 ps at ss, and the crossings stay within 1.5 ps of it. The settled error at
ss is within 2.3 ps. This is the locked corner's miss of the duty-cycle budget, not a
miss of the crossings, and it stands in ``signoff/pending``.

Rerun after the duty-cycle corrector and the driver termination
---------------------------------------------------------------

The duty-cycle corrector went into the strobe path, the DQ driver's pull-down legs took
over the DQ termination, and the VREF output's copy of the pad lost the termination's
capacitance. The four benches that hold these blocks were run again at every crossing with
``python3 -m dqslice.crossings --bench lvstl_drv_dc,sampler_tb,vref_dac_tb,dqs_path_tb
--revision d5c0c2b``. Every figure is from the schematic.

================  ==========================================  ===========================  =========================================
crossing          lvstl_drv_dc                                sampler_tb                   dqs_path_tb, trim at 0
================  ==========================================  ===========================  =========================================
ss_cold           codes 97 / 85, DQ termination 40.06 ohm     0 wrong, 64.0 ps             3.01 UI, duty -12.61 ps, miss
ff_hot_low        36 / 48, 39.76 ohm                          0 wrong, 45.4 ps             2.25 UI, -11.47 ps, miss
ss_fast_passives  55 / 73, 39.94 ohm                          0 wrong, 66.0 ps             3.24 UI, -11.40 ps, miss
ff_slow_passives  55 / 51, 40.13 ohm                          0 wrong, 38.2 ps             1.87 UI, -11.23 ps, miss
================  ==========================================  ===========================  =========================================

Every impedance, sampler and VREF budget holds at every crossing. ``dqs_path_tb`` holds
the corrector at code 0 and reads the fourth strobe period after a static preamble, as
before, so its duty-cycle figure is the untrimmed path with its settling. It misses the
1.5 ps budget by about as much as in the run above, which is the miss listed as
``crossing_duty_cycle`` in ``signoff/pending``. The four benches took about 10 CPU
minutes a crossing.

Misses of the first runs
------------------------

VREF DAC operating point at ss_cold
    Both benches that hold the DAC stop at their first operating point. The DAC's code
    decode does not converge with slow transistors at -10 C, although the DAC converges at
    0 C and at every locked corner. The circuit is not at fault, because copies of the two
    benches that start from ramped supplies with ``uic`` run through, with every sampler decision
    right and a clock-to-q of 72.8 ps (2.2 ps inside the budget), and with a VREF span of
    0.1000 to 0.3993 VDDQ and 29.1 ns settling. Seeding the decode with ``.nodeset`` at its
    logic levels does not help. The proposed fix is to start every deck that holds the DAC
    from ramped supplies with ``uic`` and to give VREF time to settle before the first
    figure is read. The failure note "VREF DAC: no operating point with slow transistors
    at -10 C" has the details.

Largest VREF step in ``vref_dac_tb``
    The bench reads 1.45 to 1.93 mV against 1.25 mV at the crossings, and 1.74 mV at tt,
    so the miss does not come from the crossing. The bench reads each code 8 ns after it
    is applied, while a full-scale change needs 18 to 25 ns to settle to half a step, so
    the largest step is most likely read on a multi-bit change that has not settled (the
    smallest step at tt is 0.68 mV, about as far below the ideal 1.18 mV as the largest is
    above it). The proposed fix is to take the step from a DC table of the taps at each
    crossing and to keep the transient bench for settling alone. Note that a table built
    from operating points meets the ss_cold failure above.

Sampler clock-to-q at ss_cold
    This is not a miss, but it is the closest figure. The ramped copy of ``sampler_tb``
    reads 72.8 ps at ss_cold and 54.1 ps at tt, where the bench reads 51.1 ps, because its
    VREF has not settled from the ``.ic`` level. If that 3 ps holds at ss_cold, the bench
    would read about 70 ps there, close to ss_fast_passives (70.8 ps). Note that the bench
    loads each sampler clock with 2.5 fF against about 4.6 fF measured, so both figures
    are optimistic, and the 75 ps budget should be checked again with the real clock load
    at ss_cold and ss_fast_passives.

Strobe duty-cycle error at ss_cold and ss_fast_passives
    ``dqs_path_tb`` reads +2.8 and +3.1 ps against 1.5 ps, with no mismatch drawn. The
    error is worst at fine code 15 with the coarse code at 0. At code 0 it is +1.6 to
    +1.8 ps, and filling the fine line adds another 1.2 to 1.3 ps, against 0.8 ps at tt.
    The coarse codes bring it back towards zero (+0.1 to +0.7 ps at code 255). Both parts
    grow with slow transistors at either temperature, so the likely cause is a residual
    pull-up/pull-down imbalance in dqs_rx and dqs_buf, plus the fine line's two loaded
    inverters, which cancel only when both edges see equal drive. The miss is known at
    the locked corners (-2.5 ps at ss in an earlier run), and the delay blocks are being
    reworked at the time of these runs. The proposed fix is to balance the dqs_rx output
    stage and dqs_buf for equal edges at ss, to balance the fine line's pull-up and
    pull-down at ss rather than at tt, and to rerun ``dqs_path_tb`` at both ss crossings.
    Note that this bench drives the strobe pads with ideal trapezoids, and the design
    review of the first lane found a larger error through the channel.

Impedance at held codes
-----------------------

The driver and termination are recalibrated at each crossing above. If a part calibrated
at a locked corner moved to a crossing without a new ZQ calibration, its impedance at
0.25 V would be as below (read from the same ``lvstl_drv_dc`` runs at the codes found at
the locked corner).

================  ==============  ===============  =======  =========  ===========
crossing          codes held      from             pull-up  pull-down  termination
================  ==============  ===============  =======  =========  ===========
ss_cold           110 / 99        ss               38.9     37.5       37.5
ff_hot_low        27 / 37         ff               47.4     47.8       47.8
ss_fast_passives  110 / 99        ss               29.7     32.9       32.9
ff_slow_passives  27 / 37         ff               49.6     46.9       46.9
================  ==============  ===============  =======  =========  ===========

Only temperature and supply can change on a working part, so ss_cold and ff_hot_low are
the cases that matter. A part calibrated cold that heats to 105 C with low supplies ends
at about 48 ohm, outside the specification's 10 %. ZQ calibration must therefore be
repeated when the temperature moves, which the command-triggered calibration allows.
The passives do not change on a part, so the other two rows only show how much the ZQ
code range must cover.

What was not run
----------------

The lane, the blocks bench, ``lvstl_drv_tb`` and any mismatch seeds other than seed 1
were not run at the crossings. The first strobe runs used the ``dqs_path_tb`` of 78c15de,
which drove the strobe pads with trapezoids through 40 ohm and no channel. The rerun's
``dqs_path_tb`` drives them from the bench DRAM through the channel copies with both pads
terminated. Both read the delay at a few codes only, so the step over all 256 codes was
not taken at the crossings.
