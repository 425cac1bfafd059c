Fine line moved the duty cycle with its code
============================================

The first fine line had one loaded node behind one inverter. The lvt pull-up is about
10 % weaker than the pull-down, so each added load delayed the falling strobe edge more
than the rising one, and the duty-cycle error moved by 2.3 ps from fine code 0 to 15.
Resizing the driver only moved the error to the other side (1.7 ps the other way).

The fine line is now two loaded inverters, like a coarse stage, with half of every switched
load on each node. Every strobe edge then passes one pull-up and one pull-down through the
same loads, and the code moves the duty cycle by under 1 ps.
