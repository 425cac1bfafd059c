Read preamble shorter than the trained strobe delay
===================================================

The first lane run at ss on the logic's codes gave 63 read errors in 128 bits, while the
pad sampled at clk_e and clk_o plus the sampler's aperture decided all 128 bits right at
the trained VREF. Training put the strobe delay at code 136, about 546 ps or 4.4 UI. The
delay range at ss is 3.3 UI, so the longest passing run of codes lies one UI later than at
tt and ff (codes 62 and 149, about 2.4 UI).

A short run at ss with the same codes (two words each way) showed the cause. The
delayed strobe's first edge already samples data bit 0, and the retimer hands out no
nibble for its first two edges after ``rd_en`` rises, so the burst's first nibble was
lost, and the first one after six zeros was decided wrong while the strobe path was
still settling (its first rising edge came 227 ps after the one before it, against
250 ps). The received nibbles therefore stood one off the sent ones. At tt the trained
delay is about 2.6 UI with the aperture, so the two toggling preamble cycles gave the
retimer two edges of its own before bit 0.

Edge i of the toggling preamble samples bit i - 2T + D - 0.5, where T is the number of
toggling cycles and D the delay with the aperture in UI. The longest delay at ss is
739 ps at code 255, about 6.1 UI, so four toggling cycles keep at least two edges ahead of
bit 0 at every code and corner. The bench DRAM now sends four toggling preamble cycles
(a read-preamble setting of the DRAM), and the short ss run gives no read error.

The gate was also too short for long delays. ``rd_en`` fell one strobe period after the
last postamble edge at the pads, which cuts the delayed postamble when the delay exceeds
a strobe period. It now falls 1 ns after that edge, which covers the longest delay at ss
and one strobe period, and the DRAM holds its static postamble until 1.25 ns after the
edge, so no idle strobe reaches the receiver while ``rd_en`` is high.
