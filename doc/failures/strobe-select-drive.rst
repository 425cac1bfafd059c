Coarse steps alternating with tap parity
========================================

In the first coarse line the mux tree took one select polarity straight from the ``csel``
pin and the other from a small internal inverter. Kick from the switching mux output moved
the weakly held select gates, so a tap reached through input 1 of a level was slower than
one reached through input 0. The coarse step alternated between 19.6 ps and 20.7 ps at tt.

Both polarities now come from equal internal inverters of four fins, and the steps agree to
within 0.05 ps. Gating each tap with its predecoded select, tried first, did not help by
itself, because the tap load was never the cause.
