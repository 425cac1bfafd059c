Sampler: latch pair dominates the offset
========================================

With 400-fin input devices and a latch of 16-fin PMOS and 8-fin NMOS pairs, sixteen
mismatch draws at tt gave an offset sigma of 3.7 mV, twice the share of the input pair
alone (1.8 mV). The input drains follow the tail within about 15 ps, so the input pair
gives a gain of only about 5 before the latch pairs take over, and their threshold
mismatch reaches the input almost undivided.

Making the latch pairs four times wider (64-fin PMOS, 32-fin NMOS) brought the sigma to
2.3 mV over the same draws. A further cut needs a longer integration (a double-tail
stage) or wider pairs again, at the cost of clock-to-q delay.
