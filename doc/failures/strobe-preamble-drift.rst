Strobe drift after the static preamble
======================================

The static preamble holds RDQS_t low and RDQS_c high, so the pair enters the first toggles
with a differential level of VDDQ/2 that the channel's skin-effect tail gives up only over
tens of periods. Rising pad crossings come late and falling ones early until it has gone.
With a stand-in receiver that switches exactly at the pad crossing, the first rising
crossing is 13 ps late, the third 2.6 ps and the sixth 1.2 ps. dqs_rx adds to this, because
its delay depends on the swing and slope at the pads, which change while the level settles.

The strobe tables are measured after a start from idle, where both pads are low and the pair
carries no differential level, so they hold the settled delays. The same run then returns
the pair to idle, replays the lane's 1 ns static preamble with rd_en rising halfway, and
toggles for twelve periods, which gives the drift after each number of toggling cycles.

With the first receiver, clk_e at the first data edge after two toggling cycles landed
4.1 ps (tt), 6.2 ps (ss) and 3.6 ps (ff) later than settled. The receiver whose input pair
keeps its headroom (see "Receiver input pair out of saturation at ss") settles faster. At ss
the drift is now:

===============  ======  ======  ======  ======  ======  ======
toggling cycles  2       3       4       5       6       8
===============  ======  ======  ======  ======  ======  ======
drift at ss      3.5 ps  2.5 ps  2.0 ps  1.6 ps  1.4 ps  1.0 ps
===============  ======  ======  ======  ======  ======  ======

What is left is mostly the channel's tail, which no change in the receiver removes. Four
toggling cycles are chosen for the read preamble, which holds the drift to about one delay
step at ss. Each further cycle costs 250 ps of every lane run and
takes off less than 0.4 ps.

The high time settles with the delay. In dqs_path_tb at ss, the fourth period after a
static preamble is 3 ps (code 0) to 9 ps (code 255) shorter than settled, so the odd
sampler's first edges move with it.
