Termination: a flatter pull-down leg does not open the read eye
===============================================================

The read termination sits below its calibrated value over most of the read swing. ZQ
calibration sets the pull-down leg with its pad at VDDQ/2, the top of the read swing, and
the leg's FET part conducts better at a lower drain voltage. At ss and pd code 100 the six
legs of ``odt`` measure 38.1 ohm at 20 mV, 38.8 ohm at 140 mV and 40.0 ohm at 260 mV on the
pad (DC sweep, schematic). A termination that low takes about 1 % off the swing.

A leg whose fixed resistor carries more of the 240 ohm leaves less of the swing on the FET.
Two legs were tried, each a copy of ``leg_pd`` used by ``odt``, ``lvstl_drv`` and
``zq_replica`` alike, so that ZQ calibration still holds:

==========================  ==================================  =====================================
leg                         codes (tt, ss, ff)                  result
==========================  ==================================  =====================================
160 ohm, 1-fin slvt units   none at ss, 38 at ff                no code reaches 240 ohm at ss
140 ohm, 1-fin slvt units   54, 101, 34                         termination 39.1 to 39.8 ohm at ss
==========================  ==================================  =====================================

The codes are the crossings of the ZQ leg sweep at the comparison level that the committed
models measured, taken at the lower code of the bracket as the ZQ loop takes them. The slvt
units keep the fin count of the rvt leg, so the pad capacitance of one termination stays at
56.5 fF at ss (57.0 fF with the rvt leg). A 160 ohm leg would need 2-fin units, which
double that capacitance.

With the 140 ohm leg the pull-down and termination measure 40.2, 39.8 and 40.6 ohm at
0.25 V at tt, ss and ff. At ss the read pulse's main cursor grows by 1.1 mV, but its tail
grows more in proportion (first post-cursor 27.4 to 27.8 mV), because the old leg was
lowest at the small voltages where the tail lives. The model on the ss pulses gives:

================================  ============  ============
figure at ss (model)              rvt, 120 ohm  slvt, 140 ohm
================================  ============  ============
peak-distortion eye               51.66 mV      51.68 mV
eye on the lane's pattern         69.06 mV      69.19 mV
receiver bound                    17.28 mV      17.24 mV
================================  ============  ============

The gain is 0.13 mV at most, while the driver's six slvt pull-down legs leak 4.6 uA at
0.25 V when they are off (0.09 uA with rvt). The leg was not kept. The pulses came from
``dqslice/pulses.py`` at pu 110 and pd 100 (101 for the 140 ohm leg) on schematic, and the
figures from the link model on the committed ss model file with those pulses in place of its
own.
