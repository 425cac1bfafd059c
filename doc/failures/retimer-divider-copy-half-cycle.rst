Retimer divider copy misses its half period with doubled wires at ss
=====================================================================

The doubled-wire run at ss (``doc/wires.rst``) read every one of its 128 read bits wrong,
with the write burst error-free. ``rclk`` rose once, after ``rd_en`` fell, and never during
the read. The retimer's block bench shows the same: ``benches/retimer_tb.sp`` at ss with
``--wire-scale 2`` finds fewer than two ``rclk`` edges, and passes at ss with the wires as
drawn and at tt and ff with them doubled. The lane and the blocks bench at wire_scale 1 are
not affected.

Cause. The divider ``div_e`` toggles on ``clk_e`` and works. Its copy ``div_o`` is a flop on
``clk_o`` whose input is ``div_e`` through two inverters (``div_e_b``, ``div_e_ck``). Its
master is transparent while ``clk_o`` is low, which is while ``clk_e`` is high, so the new
value must travel from the ``clk_e`` edge through the divider flop's local clock inverters,
its slave and two inverters, and charge the master's node through a one-fin pass gate, in
half a strobe period (125 ps at 4 GHz). The flop's nodes in a run of the bench at ss with
doubled wires, read every 62.5 ps: about 85 ps after the ``clk_e`` edge ``div_e_ck`` is at
0.45 V and the master's node ``m`` at 0.25 V, ``clk_o`` rises about 120 ps after the edge,
and ``m`` never passes about 0.41 V (VDD 0.665 V), so the master keeps its old state and
``div_o`` stays low.

Fix, not yet made. The path needs a full period or a faster half: take ``div_o``'s input
from ``div_e`` itself rather than through two inverters, and give the copy flop's pass gate
and the divider's slave more drive, then check ``retimer_tb`` at every corner and wire
scale. The retimer is also part of the samplers' bench (it loads the samplers' outputs), so
the change needs the blocks bench and the model files rerun; it was found at the end of the
work that made the doubled-wire runs and is left for the next change. The row wires_prbs
at ss stays missed until then (``signoff/pending``).
