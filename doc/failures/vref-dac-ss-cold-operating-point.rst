VREF DAC: no operating point with slow transistors at -10 C
============================================================

At the ss_cold crossing (ss models at -10 C, supplies 5 % low) both benches that hold the
VREF DAC, ``sampler_tb`` and ``vref_dac_tb``, stop at the first operating point. Dynamic
and true gmin stepping and source stepping all fail, every node of the DAC reads ``nan``
and the run ends after about 6 CPU s. ``itl1=500``, ``gmin=1e-10`` and ``rshunt`` from
1e12 to 1e14 ohm do not help. The same DAC at code 64 converges at 0 C with the same
models and supplies, and at ss (105 C) and ff (-10 C).

Split into parts, the seven code inverters alone converge at ss_cold, while the inverters
with the one-hot NOR decode behind them do not. A single NOR2 of the same sizes converges
with every input state, so the failure needs the whole decode and was not narrowed down
further.

The circuit itself is not at fault, because a transient that starts from ramped supplies
(``uic``) with the hold capacitor set by ``.ic`` runs through at ss_cold. A copy of
``vref_dac_tb`` started that way gives a span of 0.1000 to 0.3993 VDDQ, no non-monotonic
step and 29.1 ns settling. A copy of ``sampler_tb`` started the same way makes every
decision, but at tt it reads a clock-to-q 3 ps longer than the bench (54.1 against
51.1 ps). Its VREF has not settled from the ``.ic`` level within the 5.9 ns run and reads
1.4 mV low at the sampling edges, against 0.6 mV high in the bench.

A ``.nodeset`` of every decode node at its logic level does not help at ss_cold, although
the same copy reproduces the bench exactly at tt.

Fix: every deck that holds the DAC starts from ramped supplies and ``uic``, with the hold
capacitor and ``vref`` set by ``.ic`` near the code's tap voltage, and gives VREF time to
settle before the first figure is read. ``vref_dac_tb`` ramps its supplies over 1 ns and
starts at code 0 for 5 ns before the full-scale step. ``sampler_tb`` now runs on the lane's
pad network, ramps its supplies and controls over 200 ps and starts its clocks at 2 ns.
Both benches run through at ss_cold. ``vref_dac_tb`` gives a span of 0.1000 to 0.4000 VDDQ,
a largest step of 1.136 mV and 20.5 ns settling, and ``sampler_tb`` decides all 68 judged
inputs right with a clock-to-q of 61.5 ps.
