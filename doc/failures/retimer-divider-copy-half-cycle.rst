Retimer divider copy missed its half period with doubled wires at ss
====================================================================

The doubled-wire run at ss (``doc/wires.rst``) read every one of its 128 read bits wrong,
with the write burst error-free. ``rclk`` rose once, after ``rd_en`` fell, and never during
the read. The retimer's block bench showed the same: ``benches/retimer_tb.sp`` at ss with
wire_scale 2 found fewer than two ``rclk`` edges, and passed at ss with the wires as drawn
and at tt and ff with them doubled. The lane and the blocks bench at wire_scale 1 were not
affected.

Cause. The divider ``div_e`` toggled on ``clk_e``. Its copy ``div_o`` was a flop on
``clk_o`` whose input was ``div_e`` through two inverters. Its master is transparent while
``clk_o`` is low, which is while ``clk_e`` is high, so the new value had to travel from the
``clk_e`` edge through the divider flop, its slave and two inverters into the master's node
in half a strobe period (125 ps at 4 GHz). At ss with doubled wires the master's node never
passed about 0.41 V (VDD 0.665 V) before ``clk_o`` rose, so ``div_o`` stayed low. The
nibble launch had a second such path: bit 3 was captured on ``div_e`` rising and launched on
``div_o`` rising a quarter of the divided period later.

Two smaller changes were tried first on copies of the cells, and were not kept. Taking
``div_e`` itself into the copy passed at wire_scale 2 and failed at 2.5 (4 bit errors, the
launch path above). A two-fin pass gate in the master alone still failed at 2.

Fix. Each strobe phase now has its own divider: ``div_o`` toggles on ``clk_o`` as ``div_e``
does on ``clk_e``, and ``rd_en`` low clears both. ``rd_en`` rises in the static preamble,
where ``clk_e`` is low and ``clk_o`` high, so ``div_e`` toggles on the first strobe edge and
``div_o`` a quarter of the divided period later, as before, and no path runs from one
divider to the other. The nibble is launched on ``div_e`` falling, with bit 1 passed through
one more flop (``o1d``) on ``div_e`` rising, so every launch input settles at least a strobe
period before the launch edge and holds half a period after it. ``rclk`` follows ``div_e``
and rises half a period after each launch, as before. It now rises on the first strobe edge
too, so the first nibble of a burst is presented at the third rise instead of the second.
The lane finds the word alignment by bit slip as before. The captures of the two samplers,
the loads on ``q_e``, ``q_o``, ``clk_e`` and ``clk_o``, and the ``.ic`` nodes ``div_e`` and
``div_o`` are unchanged.

Checks (schematic). ``benches/retimer_tb.sp`` with the samplers' outputs 50 ps after their
clocks, both divider start states, 12 nibbles each:

==============  ============  ============  ============  ============
wire_scale      1             2             2.5           3
==============  ============  ============  ============  ============
tt              pass          pass          pass          pass
ss              pass          pass          pass          3 bit errors
ff              pass          pass          pass          pass
==============  ============  ============  ============  ============

Setup and hold of the nibble to ``rclk`` were 218.9 / 278.9 ps at tt, 204.5 / 292.0 ps at ss
and 227.8 / 270.7 ps at ff with the wires as drawn (199.1 / 298.6, 184.5 / 311.9 and
212.3 / 286.2 ps before). At ss and wire_scale 3 the errors come from the capture of a
sampler output that changes 50 ps after its clock, which the slowed divider clocks then
sample too late: with 65 ps or more (up to 120 ps tried) there are none, and with 35 ps there
are 3. The samplers' own delay grows with the wire loads too. A two-word lane at ss
(``python3 -m dqslice.lane --corner ss --codes 110,100,54,78,3 --words 2 --wire-scale 2``)
read its 32 bits without error, where the old retimer read none right, and the
``--divider-check`` run at ss with the wires as drawn read them without error from both
divider states. The write errors of those short runs come from ``--codes``, which samples the
write at the tt arrival time because no model is fitted.
