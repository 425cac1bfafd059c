Receiver output limited by slew
===============================

The first receiver had 128-fin input devices and a four-fin rvt tail of about 50 uA. The
drain junctions of the input pair put several femtofarads on each amplifier output, and the
output moved only 90 mV in each half period, so ``clk`` never toggled.

The input devices are now 64 fins and the tail and mirror are eight-fin lvt devices, about
180 uA in each amplifier at tt. The outputs swing from 0.05 V to 0.5 V at every corner.
Note that the smaller pair raises the offset, which the mismatch runs must check.
