* Code search stand-ins with known answers
* Each leg bank is a conductance of code/(40 ohm x knee), so 40 ohm falls at code = knee.
* The pull-up knee is 76.6 (code 77 is nearest) and the pull-down knee 23.4 (code 23 is nearest).
* The pull-down bank also conducts while odt_en is high, as the driver's read termination.

.subckt lvstl_drv dout oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vddq vss
Bup vddq pad I = (v(vddq) - v(pad)) * u(v(dout) - 0.3) * u(v(oe) - 0.3) * (u(v(pu0) - 0.3) + 2*u(v(pu1) - 0.3) + 4*u(v(pu2) - 0.3) + 8*u(v(pu3) - 0.3) + 16*u(v(pu4) - 0.3) + 32*u(v(pu5) - 0.3) + 64*u(v(pu6) - 0.3)) / (40 * 76.6)
Bdn pad vss I = v(pad) * u(0.3 - v(dout)) * u(v(oe) - 0.3) * (u(v(pd0) - 0.3) + 2*u(v(pd1) - 0.3) + 4*u(v(pd2) - 0.3) + 8*u(v(pd3) - 0.3) + 16*u(v(pd4) - 0.3) + 32*u(v(pd5) - 0.3) + 64*u(v(pd6) - 0.3)) / (40 * 23.4)
Bterm pad vss I = v(pad) * u(v(odt_en) - 0.3) * (1 - u(0.3 - v(dout)) * u(v(oe) - 0.3)) * (u(v(pd0) - 0.3) + 2*u(v(pd1) - 0.3) + 4*u(v(pd2) - 0.3) + 8*u(v(pd3) - 0.3) + 16*u(v(pd4) - 0.3) + 32*u(v(pd5) - 0.3) + 64*u(v(pd6) - 0.3)) / (40 * 23.4)
.ends lvstl_drv

.subckt odt en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss
Bodt pad vss I = v(pad) * u(v(en) - 0.3) * (u(v(pd0) - 0.3) + 2*u(v(pd1) - 0.3) + 4*u(v(pd2) - 0.3) + 8*u(v(pd3) - 0.3) + 16*u(v(pd4) - 0.3) + 32*u(v(pd5) - 0.3) + 64*u(v(pd6) - 0.3)) / (40 * 23.4 * 1.05)
.ends odt
