ZQ comparator: first preamp out of saturation at ss
===================================================

The first preamp is a PMOS pair of 16384 fins a side, sized for offset, with resistor loads.
With rvt devices and 2.5 kohm loads, the pair ran at about 6 nA a fin, deep in weak
inversion. At ss and 105 C its source-gate voltage fell to 0.10 V, so the common source sat
at 0.34 V while the loads held the drains at 0.275 V. The pair was left with 64 mV across
it and the gain of the first stage fell from 7.5 at tt to 3.7 at ss.

The pairs of both preamps are now the kit's sram flavour, whose threshold is about 50 mV
higher, and the loads are 1.8 kohm and 4 kohm so that each output sits near 0.19 to
0.21 V. The tail currents come from a resistor-set reference, so the output levels do not
move with res_scale. The gain of both preamps together, read at the crossing in the offset
bench with seed 1, is now 32 at ss, 54 at tt and 68 at ff.
