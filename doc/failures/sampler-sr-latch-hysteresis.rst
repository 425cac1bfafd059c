Sampler: SR latch load follows the last decision
================================================

The first sampler drove a NOR SR latch straight from the StrongARM latch nodes
(``out_in``, ``out_ref``). When ``q`` was high, the PMOS of the NOR on ``out_in`` had its
source at vdd and an inverted channel, while its twin on ``out_ref`` had a floating source.
The latch node on the side of the last decision was therefore loaded more, which acts as
an offset of several millivolts in favour of repeating the last bit. At tt every input
from -5 mV to +5 mV was decided as the previous bit.

The fix is a small inverter on each latch node and a NAND SR latch behind them. The
inverters present the same load whatever the state of the SR latch, and with the
hysteresis gone the sampler decides +5 mV and -5 mV correctly in both orders.
