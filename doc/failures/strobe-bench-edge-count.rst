Strobe bench counted a crossing of the idle pads
================================================

dqs_path_tb counts the fourth pad crossing and the fourth clk_e rise of each code from the
start of its preamble. Before the first preamble both pads idle near 0 V, and at ss with
-10 C the pair crossed zero at 468 ps, just after the count began. The pad count then ran
one period ahead of clk_e, and the delay at code 0 came out as 522.8 ps instead of 273.4 ps.
The deck also stopped 590 ps after the last pad crossing, which is shorter than the delay at
code 255 at ss (719 ps), so that code's measurements failed at ss and at both slow
crossings.

Both counts now start halfway through the preamble, when RDQS_c has risen and rd_en goes
high, and the deck runs until the delay limit (1100 ps) after the last code's pad crossing.

Note that the bench measures the fourth period after a static preamble. Its duty-cycle
error includes the settling after that preamble, about 3 ps at code 0 and 9 ps at code 255
at ss below the settled figures of the strobe sweep.
