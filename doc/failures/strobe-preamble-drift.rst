Strobe drift after the static preamble
======================================

The static preamble holds RDQS_t low and RDQS_c high, so the pair enters the first toggles
with a differential level of VDDQ/2 that the channel's skin-effect tail gives up only over
tens of periods. Rising pad crossings come late and falling ones early until it has gone.
With a stand-in receiver that switches exactly at the pad crossing, the first rising
crossing is 13 ps late, the third 2.6 ps and the sixth 1.2 ps. dqs_rx adds to this, because
its delay depends on the swing and slope at the pads, which change while the level
settles. With two toggling cycles before
the data, clk_e at the first data edge lands 4.1 ps (tt), 6.2 ps (ss) and 3.6 ps (ff) later
than settled, and its high time is 8.9 ps short at tt and 14.7 ps short at ss, against
2.7 ps and 5.2 ps settled at the longest codes.

The strobe tables are now measured after a start from idle, where both pads are low and
the pair carries no differential level, so they hold the settled delays. The same run then
returns the pair to idle, replays the lane's 1 ns static preamble with rd_en rising
halfway, and toggles for twelve periods, which gives the drift after each number of
toggling cycles. Eight toggling cycles bring the drift to 1.3 ps (tt), 2.0 ps (ss) and
1.1 ps (ff), and eleven to 1.0, 1.5 and 0.9 ps. dqs_rx adds between a third and a half of
the drift, so a receiver whose delay depends less on its overdrive would shorten the
preamble that the lane needs.
