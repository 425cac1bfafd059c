Pad eye, attempt 2: the driver terminates the read
==================================================

Change
   The DQ driver's own pull-down legs terminate the read, and the separate ``odt`` block
   leaves the DQ pad. The pad sheds about 57 fF. The termination is the pull-down's
   40.15, 39.84 and 40.72 ohm at tt, ss and ff.

Run
   First as a candidate on the pulse bench and the link model at ss, then in the design
   from commit d5c0c2b on. The lane figures below are from the lane bench in the CI run of
   25f447e (schematic, 128 read bits folded on the UI).

Figure
   The model's lane-pattern eye at ss rose from 69.06 to 69.64 mV and the model's bound
   on the margin from 17.28 to 17.76 mV. On the lane at ss the pad eye is 66.2 mV, against
   the row's 70 mV (69.4 mV at tt and 75.9 mV at ff). The change was kept.
