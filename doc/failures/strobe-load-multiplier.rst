Clock loads lighter with m on the instance
==========================================

To cut the cost of the strobe runs, the sixteen sampler clock loads of the bench were
written as two instances of ``sampler_clock_load`` with ``m=8``. In a 2.8 ns window at tt
and code 0 (2 ps step), the delay from the pad to ``clk_e`` fell from 263.63 to 260.50 ps
and ``odd_ps`` moved by 0.04 ps, as if each phase carried one load instead of eight.

A test deck of one load driven by a voltage ramp showed the cause. ngspice 45 passes an
``m`` on an X line to the resistors and capacitors inside, but not to the OSDI transistors,
so an instance with ``m=8`` drew exactly one eighth of the charge of eight instances. An
``m`` on the transistor line itself is honoured (eight times the drain current of one
device).

The bench now writes a copy of each multiplied cell in which every element line carries the
factor (``sampler_clock_load_x8``), generated from the cells of the run so that it cannot
drift from the circuit. The six identical legs of each ``odt`` are merged the same way into
``odt_merged``. With both copies the same window gave 263.630 ps, -1.164 ps of duty error and
-2.083 ps of ``odd_ps``, equal to the sixteen loads and full terminations to the last digit
printed, in the same number of Newton iterations (4,775).
