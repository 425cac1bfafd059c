Channel with its loss lumped at the ends
========================================

The first channel put all six RLGC sections next to the ports, three at each end of
one 200 ps T line. Its insertion loss matched a distributed line with the same loss
within 0.5 dB up to 8 GHz, but its return loss at 4 GHz was only 12.5 dB, against
29 dB for the distributed line. The sections carried 60 ps of delay and about
9 ohm of skin resistance each, so their reflections added almost in phase instead of
averaging out along the trace. The coupling also acted only at the two ends.

The fix spreads the sections along the trace, one section ahead of each 40 ps T line
segment. The return loss at 4 GHz is now 25 dB and the crosstalk is spread along the
length, and the loss stays within 0.1 dB of the distributed line up to 8 GHz. The
price is a stop band of the periodic structure near 10 GHz, which moves the loss by
up to about 1 dB between 9 and 16 GHz, well above the 4 GHz Nyquist frequency.
