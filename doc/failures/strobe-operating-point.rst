Operating point of the strobe path
==================================

With several strobe paths in one deck, the DC operating point of the long inverter chains
fails both gmin stepping methods and is found only by source stepping, which the run
checker rejects. The strobe decks therefore start with ``uic`` and ramp vdd over 50 ps.
Power-up ripples through the chain for about 450 ps, so the pads stay in the static
preamble until 800 ps, and edges are counted only after 750 ps.
