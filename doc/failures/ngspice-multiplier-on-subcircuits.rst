ngspice: a multiplier on a subcircuit line misses the kit's transistors
=======================================================================

The six pull-up and six pull-down legs of ``lvstl_drv``, and the six legs of each ``odt``,
are identical instances on the same nodes. The first attempt to run each bank as one leg
put ``m=6`` on the ``X`` line. The impedance deck at tt, pu 48 and pd 57, then gave
142.3 ohm for the pull-up and 167.1 ohm for the pull-down and both terminations, against
40.1 and 40.2 ohm with six legs. ngspice passes ``m`` from an ``X`` line down to resistors
and capacitors, but not to the OSDI devices (prefix ``N``), so each bank kept one leg's
transistors behind a sixth of its resistor. A single ``N`` line with ``m=6`` does carry six
times the current (0.668 mA against 0.111 mA for one 4-fin device at 0.25 V).

Fix: the decks now take a copy of the leaf (``leg_pd_m6``, ``leg_pu_m6``,
``sampler_clock_load_m7``) in which every element line carries the multiplier, and the
group of identical instances becomes one instance of that copy
(``impedance.merged_legs``). The same impedance deck then gives 40.1296, 40.1519 and
40.1519 ohm, equal to the six-leg deck to better than 1e-6. ``tests/test_impedance.py``
runs both decks and also keeps the ``X``-line form, which must read more than twice the
pull-down impedance.
