Last read nibble held in the retimer
====================================

The first short lane run at tt (two words each way) gave 7 read errors, all in the last
word, while the pad sampled at the clk_e edges held the right bits. The strobe stopped
half a cycle after the burst, and the retimer needs about 1 ns of strobe edges to hand a
sampled bit to ``rdata``, so the last nibble never came out.

The bench DRAM now toggles the strobe for four postamble cycles after the burst, and
``rd_en`` falls one strobe period after the last edge.
