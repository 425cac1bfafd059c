Pad eye, attempt 3: a pull-up leg with a smaller resistor share
===============================================================

Change
   With attempt 2 in place, the pull-up leg (``circuits/leg_pu.sp``) was redrawn with
   110 ohm fixed and 1-fin slvt units, which halves the pull-up sources on the pad. The
   driver's charge on the pad fell from 168 fF to 113 fF at ss.

Run
   A candidate cell run on a scratch copy before commit d5c0c2b: the pulse bench at ss and
   the link model on the committed ss model file, with the eye on the lane's own pattern
   scaled by the model's 3.6 % excess over the lane. The cell was not kept.

Figure
   The model's lane-pattern eye at ss was 70.06 mV and its margin bound 17.96 mV, about
   67.0 to 67.6 mV on the lane, against the row's 70 mV. Less than two thirds of the leg
   is then the resistor, and the pull-up spans 35.1 to 43.7 ohm over 0.05 to 0.30 V at ss
   (37.6 to 41.4 ohm as built), which breaks the plan's linearity rule for the leg, so the
   change was dropped (``doc/failures/lvstl-pad-capacitance.rst``).

Analysis
   With no IP capacitance on the pad at all, the model gives 71.09 mV on the lane's
   pattern, about 68.6 mV on the lane. No change to the IP's load closes the row, because
   the bench channel's loss and the far-end crosstalk of both neighbours set it
   (``doc/margins.rst``, "Attempts on the eye").
