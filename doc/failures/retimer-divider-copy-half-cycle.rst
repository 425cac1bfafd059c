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

Fix, not yet made. Two candidates were run on copies of the cells in ``retimer_tb``
(schematic, 1 ps step), with the circuit file left as it is:

==============================================  ============  ===========  ===========  ===========
wire_scale at ss                                1             1.5          2            2.5 / 3
==============================================  ============  ===========  ===========  ===========
as drawn                                        pass          pass         no ``rclk``
``div_o`` takes ``div_e`` itself (d)            pass          not run      pass         4 bit errors / no ``rclk``
two-fin master pass gate in the flop (p)        pass          not run      no ``rclk``
both (dp)                                       pass          not run      4 bit errors
==============================================  ============  ===========  ===========  ===========

Candidate d gives the same setup and hold of the nibble to ``rclk`` as drawn at tt and ff
(199.1 / 298.6 and 212.3 / 286.2 ps) and moves them by about 5 ps at ss (179.8 / 316.6
against 184.5 / 311.9 ps). It moves the failure from between 1.5 and 2 times the wire loads
to between 2 and 2.5, where another half-period path of the retimer (its capture flops on
``div_e_b``, ``div_e_ck`` and ``div_o``) fails first. That is too little margin to call a
fix, so the retimer's half-period paths need a closer look, with a check of
``retimer_tb`` at every corner and wire scale. The retimer also loads the samplers' outputs
in the samplers' bench, so a change needs the blocks bench and the model files rerun. The
row wires_prbs at ss stays missed until then (``signoff/pending``).
