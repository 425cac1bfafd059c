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
