Strobe path timed with ideal pad edges
======================================

The strobe tables were taken with 25 ps trapezoids at fixed levels through 40 ohm into
200 fF, with no channel and no termination. At the receiver those edges slewed about
7.2 mV/ps, twice the 3.6 mV/ps that the lane's strobe has after the channel copy and the
40 ohm termination. The table therefore read 221.0 ps at code 0 and tt where the lane
measured 232.7 ps, and its duty-cycle error had the wrong sign.

The strobe path is now driven from the bench DRAM (40 ohm, 25 ps edges, 0 V and VDDQ)
through both channel copies into pads that carry 200 fF, 25 um of wire and an odt enabled
at the ZQ code. clk_e and clk_o each carry the 120 um spine and eight sampler clock inputs.
At tt the settled delay at code 0 is 231.3 ps.
