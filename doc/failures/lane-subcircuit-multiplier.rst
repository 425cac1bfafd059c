Subcircuit multiplier dropped on BSIM-CMG devices
=================================================

The fourteen sampler clock loads and the six identical legs of each driver and termination
bank were first to be placed as one instance with an ``m`` on the X line. A DC check at tt
with six ``leg_pu`` copies against one copy with ``m=6`` (all segments at the same gates, pad
at 0.15 V) gave 8.85 mA and 2.47 mA. The expanded netlist shows why. ngspice-45 carries the
X-line ``m`` onto the resistors and capacitors of the subcircuit but not onto the N lines of
the OSDI BSIM-CMG model, so the devices stay single while the resistors are divided by six.
Seven clock loads placed with ``m=7`` took the charge of one load.

An ``m`` on the N line itself is honoured. One ``nmos_rvt`` with ``m=6`` gives the drain
current of six separate devices to the printed digit.

``sampler_clock_load`` now takes a ``copies`` parameter that sets ``m`` on each of its own
devices and its wire capacitance, and the lane places one load with ``copies=7`` on each
strobe phase. A test in the lane deck tests compares it with seven separate loads. The
legs of ``lvstl_drv`` and ``odt`` are still placed one by one, because ``leg_pu`` and
``leg_pd`` have no such parameter.
