VREF DAC: cold operating points stall at ff
===========================================

The first DAC testbench found the output of every code with its own ``op`` after
``alter`` on the seven code sources. At ff (-10 C) the cold operating point of the DAC
fails for some codes (code 0 among them). Newton, dynamic and true gmin stepping and
source stepping all fail, and ngspice falls back to a pseudo-transient operating point
that runs for minutes on each code, so the sweep never finishes. Raising ``itl1``
lets most codes converge after gmin stepping, at about 5 s each. A string with 40 ohm
units instead of 20 ohm did not help.

The sampler testbench failed at ff the same way ("timestep too small", trouble at
``xdac.tap0``). Its operating point converges once the reworked sampler is in place,
because the new reset devices hold the internal nodes at defined levels while clk is low.

The DAC testbench now runs one transient from a single operating point at code 0. It
first makes a full-scale step from code 0 to 127 for the settling time, then counts
through all 128 codes at 8 ns each and reads the output at the end of each step. Every
corner finishes in a few minutes with no convergence aid beyond ``itl1``.

Note that a lane deck that builds its operating point at ff with the DAC at a low code
may meet the same failure. Start such a deck from the trained code.
