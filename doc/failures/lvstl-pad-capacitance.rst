LVSTL driver and termination: pad capacitance over budget
=========================================================

The first budget allowed 60 fF on the pad for the driver, the termination, two samplers and
the wire. With at least two thirds of each 240 ohm leg in the fixed resistor, the FET part of
a leg must reach 48 ohm at ss with only 50 mV across it. That takes about 184 rvt fins for a
pull-down leg and 463 rvt fins (219 slvt fins) for a pull-up leg, whose gate drive is only
vdd minus 0.25 V. The code must also reach the ff corner near code 25, so each leg carries
127 units of 2 fins, 254 fins in all.

Every one of these fins loads the pad. The pull-up sources sit on it directly, and the
pull-down drains sit behind 160 ohm per leg, an RC corner near 55 GHz, so nearly all of
their capacitance shows at 4 GHz. An off fin adds about 0.07 fF at the pad. The transient
bench measures the charge taken on a 0.25 V step with oe and en low: 227 fF for the driver
and 114 fF for one termination at tt, against 60 fF for all of the IP.

The pull-up legs use ``nmos_slvt`` to halve their fin count. The two-thirds resistor share
holds only for the pull-up, whose gate drive falls as the pad rises. The pull-down leg now
has a fixed part of 120 ohm, half the leg, with 1-fin ``nmos_rvt`` units, 127 fins in all.
At ss its FET part must reach 96 ohm instead of 48 ohm, so half the fins give about the same
code, and the calibrated pull-down codes move to 57 at tt, 99 at ss and 37 at ff. The
transient bench now measures 171 fF for the driver and 58 fF for one termination at tt.

A 1-fin unit is the smallest binary unit, so the pull-down cannot be cut further without
fewer code bits. A stronger pull-down device does not help either, because it keeps the same
127 units and only raises the codes (slvt would put the ss code above 127). The remaining
107 fF on the driver is the pull-up sources. They need a smaller resistor share or a gate
drive above vdd, and each of these changes the impedance budget or an interface.

Driver termination
------------------

The DQ driver now terminates the read through its own pull-down legs, and the separate
``odt`` block is left on the two strobe pads only. ``lvstl_drv`` takes ``odt_en`` after
``oe``, and with ``oe`` low and ``odt_en`` high its pull-down legs conduct at the pull-down
code. An ``odt_en`` NMOS pulls the pull-down enable (``dnb``) low, and a wide static PMOS
in series with the NAND's pair keeps it from fighting that NMOS. The pair is widened from 8
to 10 fins so that ``dnb`` still rises as fast as before. The logic must hold ``odt_en`` low
while ``oe`` is high, because both banks would then conduct together.

The DQ pad loses the 57 fF that the off ``odt`` block put on it at ss, and the driver's own
charge stays at 168 fF (charge taken on a 0.25 V step). The termination is the pull-down's
own impedance, 40.15, 39.84 and 40.72 ohm at 0.25 V at tt, ss and ff. Every figure in this
section comes from scratch runs of the candidate cells. The impedances, charges and delays are
schematic, and the eyes are the link model on schematic pulses (pu 110, pd 100) with the
committed ss model file:

=====================================  ==============  ==============
figure                                 before          after
=====================================  ==============  ==============
driver delay, rise and fall, ss        82.7, 87.4 ps   82.8, 87.4 ps
read peak-distortion eye, ss           51.66 mV        52.35 mV
read eye on the lane's pattern, ss     69.06 mV        69.64 mV
receiver bound, ss                     17.28 mV        17.76 mV
write peak-distortion eye, ss          49.25 mV        49.81 mV
=====================================  ==============  ==============

The model's read eye at ss on the lane's pattern, 69.64 mV, is still below the
specification's 70 mV.

A pull-up leg with a 110 ohm fixed resistor (1-fin ``nmos_slvt`` units, 127 fins instead of
254) was tried with the driver termination and is not in the design. It takes the driver's
own charge from 168 to 113 fF at ss and brings the lane-pattern eye at ss to 70.06 mV with
both changes (69.52 mV alone). It breaks the architecture's rule that at least two thirds of
a pull-up leg is the fixed resistor, which holds the pull-up's linearity. Its FET carries
more of the swing, so at ss the pull-up spans 35.1 to 43.7 ohm from 0.05 to 0.30 V on the
pad, against 37.6 to 41.4 ohm with the 160 ohm resistor.
