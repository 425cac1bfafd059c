Strobe duty cycle spread by mismatch
====================================

The plan holds the duty-cycle error from the pads to clk_e within 1.5 ps over the mismatch
seeds. With every transistor of dqs_rx, the delay line and dqs_buf drawing its own
threshold offset, the high time of clk_e at code 240 and tt spreads over seeds 1 to 16 by
6.3 ps rms about its nominal value, and the worst seed is 13.9 ps short. At ff the spread is
4.5 ps rms (worst 10.0 ps short) and at ss 16 ps rms (worst 40.8 ps short). Two parts add. Each
amplifier of dqs_rx carries a few millivolts of offset from its 64-fin pair, its 8-fin
mirror and its squaring inverter, and at about 3.6 mV/ps on the pads every millivolt moves
one edge and not the other. Every inverter of the line, about forty at the long codes,
pulls up through one 9-fin device and down through another, and their offsets move the
rising and falling edges apart by a fraction of a picosecond each.

Sizing alone cannot close this. A quarter of the spread needs sixteen times the fins in
the receiver, which the pad capacitance does not allow, and in every stage of the line,
which would multiply the line's power. The figure is carried into the model's time budget
as measured, and a duty-cycle corrector after dqs_buf, trimmed during read training, is
the fix to consider.
