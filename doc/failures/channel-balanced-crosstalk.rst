Channel crosstalk balanced out
==============================

The first coupled channel gave each neighbour equal shares of mutual inductance and
capacitance (5 % each), and coupled them only in the six loss sections, which carry
60 ps of the 260 ps trace. The T line segments between the sections carried the rest of
the delay with no coupling at all. Equal shares cancel the far-end crosstalk of a
homogeneous line, so a receiver saw almost none. For a 0.5 V aggressor step through
40 ohm with 25 ps edges and 200 fF pads, the far end saw 0.7 mV and the near end 2.6 mV.

The fix replaces each T line segment with four coupled lossless LC cells of 10 ps, so
the whole trace couples, and sets the shares to 6 % inductive and 3 % capacitive as on
an edge-coupled microstrip. The same step now gives -8.7 mV at the far end and +5.0 mV
at the near end. The loss at 4 GHz stays at 7.0 dB and the return loss at 14.9 dB up to
8 GHz. The three channels of the lane grow from about 750 to 829 unknowns in the circuit
matrix.
