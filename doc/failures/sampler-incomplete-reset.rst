Sampler: incomplete reset repeats the last bit at ss
====================================================

At ss the first sampler decided -5 mV as 1 and +5 mV as 0 whenever the previous
decision was the other way. Internal waveforms showed why. After each evaluation the tail,
both input drains and the winning latch node sit near vdd, and all of that charge had to
leave through two 16-fin reset devices on the drains. The tail and the 400-fin input
pair hold most of it. Reset started about 35 ps after the falling clock edge and was not
finished at the next rising edge, so the drains still sat at 170 to 250 mV and the
latch nodes at -25 mV and +80 mV. The latch node of the last winner started ahead, which
acts as an offset of more than 5 mV towards the previous bit.

The fix has two parts:

* The drain reset devices are three times wider (48 fins each). Two more devices short the
  two drains (24 fins) and the two latch nodes (8 fins) while clk is low, so whatever
  charge is left is equal on both sides and cannot favour either bit.
* The clock inverter is about three times larger (40-fin PMOS, 48-fin NMOS), so the reset
  starts sooner after the falling edge.

With these changes the drains reset to within 5 mV and the latch nodes to within 1 mV
of ground before every rising edge. The sampler then decides ±5 mV correctly after the same
bit, after the opposite bit and after ±100 mV, at tt, ss and ff.
