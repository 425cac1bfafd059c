Pad eye, attempt 1: a flatter pull-down leg
===========================================

Change
   The pull-down leg (``circuits/leg_pd.sp``) was redrawn with 140 of its 240 ohm in the
   fixed resistor and 1-fin slvt units, so that the DQ termination holds its 40 ohm more
   evenly across the read swing. The ZQ loop found pull-down codes 54, 101 and 34 at tt, ss
   and ff, and the termination spanned 39.1 to 39.8 ohm over 20 to 260 mV at ss (38.1 to
   40.0 ohm with the leg as built).

Run
   A candidate cell run on a scratch copy before commit d5c0c2b: the pulse bench at ss
   (schematic pulses at the corner's ZQ codes) and the link model on the committed ss model
   file, with the eye taken on the lane's own 128-bit read pattern. The cell was not kept.

Figure
   The model's lane-pattern eye at ss was 69.19 mV against 69.06 mV with the leg as built,
   a gain of 0.13 mV, against the row's 70 mV on the lane. The main cursor gained 1.1 mV and
   the pulse's tail grew with it. The off leg also leaked 4.6 uA instead of 0.09 uA, so the
   change was dropped (``doc/failures/odt-linear-leg.rst``).
