LVSTL driver: no operating point at code 0
==========================================

The first impedance bench swept the code with an ``op`` at every step. With the driver at
code 0, ngspice found no operating point: dynamic and true gmin stepping and source stepping
all failed, and the transient operating point ran for minutes. The log pointed at singular
matrices on the internal thermal and drain nodes of the ASAP7 devices and on the NAND stack
nodes that float when both inputs are low. A shunt of 1 Gohm on every node let the
operating point converge, but it still took about 20 s for three drivers, and the leftover
"singular matrix" warnings void the run in ``dqslice.spice.check_log``.

The benches and the code search now skip the operating point. The supplies ramp from zero
in 100 ps and the transient starts with ``uic``, then the code counts up one code every
100 ps while each pad is held at 0.25 V. Use ``method=gear`` in these decks, because with the
default trapezoidal rule and 20 ps steps the settled currents ring by about 1 %, which moved
the chosen pull-up code by one.
