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

A resistor share of one half would cut the fins per leg by about half and narrow the code
spread, but it raises the pull-up shift between VDDQ/2 and 0.25 V, which the impedance
budget holds to 2.5 % at ss, by about half again.

The pull-up legs use ``nmos_slvt`` to halve their fin count. Further cuts need a smaller
resistor share, a pull-up gate drive above vdd, or a narrower code range, and each of these
changes an interface or a budget, so the legs are left as they are until the lane shows
what the extra capacitance costs the read eye.
