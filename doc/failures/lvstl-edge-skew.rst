LVSTL driver: rising and falling pad edges out of step
======================================================

With symmetric gating, the rising pad edge reached mid-swing 11 ps later than the falling
edge at tt (72 ps against 61 ps from ``dout``). The pull-up is a source follower, so it turns
on slowly as the pad rises, while the pull-down sees the full vdd on its gate.

The skew cannot be trimmed in ``leg_gate``. One cell drives the pull-up and the pull-down
banks, and a rising segment gate turns on the pull-up for a rising pad but the pull-down for
a falling pad. Any skew in that cell moves both pad edges the same way.

The skew is trimmed in the pre-driver of ``lvstl_drv`` instead, where the two paths are
separate. The ``up`` path is sized to rise fast and the ``dn`` path to fall fast. A first try
that skewed both the NAND and the inverter of each path by about 2.5 to 1 overshot, to a
falling edge 10 ps late. Skewing the inverters by 20 to 14 fins and the NAND stacks by 2 to 1
leaves about 2 ps at tt. Rerun ``benches/lvstl_drv_tb.sp`` and check ``tpd_rise_ps`` against
``tpd_fall_ps`` when you resize the pre-driver or the legs.
