Samplers: no operating point for the pad network at ff
======================================================

The sampler characterisation found its VREF taps and pad levels with ``op`` after
``alter`` on the code sources, and each ramp run began with an operating point of the
whole pad network (channel, driver with oe low, termination, VREF DAC, both samplers,
strobe buffer, clock loads and retimer). At ff (-10 C, supplies 5 % high) the first
operating point, at code 0, failed. Gmin and source stepping both failed, every channel
node read ``nan``, and the pseudo-transient fallback ran for more than 8 CPU minutes
without an answer. The channel alone, with the same terminations, converges at once,
so the failure lies in the DAC decode and the latches, as in the DAC and sampler
testbenches before.

Fix: no deck of the characterisation asks for a cold operating point.

* The VREF and pad levels come from one transient that starts from rest (every supply,
  code bit and enable ramped from 0 V over 200 ps, ``uic``). It holds codes 0, 64 and 127
  for 60 ns each and then sets the bench DRAM to half swing for a fourth window. Each
  level is read at the end of its window, and the run fails if a level still moves by
  more than 0.1 mV over the last 10 ns, so an unsettled window is never taken as DC. At
  ff it costs about 14 CPU s.
* A second run from rest settles the ramp network for 20 ns with the clocks stopped, the
  DRAM at the ramp's first level and the DAC's 1 pF hold capacitor preset by ``.ic``. Only
  its last nanosecond is stored. Its last point gives ``.ic`` values to every node except
  the channel, the pads and the devices' internal nodes, and the nominal and mismatch ramp
  runs find their operating point with those nodes held. That operating point converges
  at ff in about 1 CPU s, and it gives the channel its exact DC state. A mismatch run
  whose ramp starts more than 2 mV (at the DRAM source) from a settled level gets its own
  start run.

Two other starts were tried first and do not serve.

* Starting the ramp runs from rest leaves the pad 12 mV below its level when the ramp
  begins and still 5 mV low at its end, because the first skin branch of the channel has
  an L/R of about 7 ns. The power-up kick also moves VREF 3 mV off its preset.
* Starting them with ``uic`` from the settled state drops VREF by 20 mV in the first
  700 ps. ``.ic`` cannot reach the devices' internal nodes (``#di``, ``#t``), which
  therefore start at 0 V and draw their charge from the DAC's hold capacitor.

An operating point guided by ``.nodeset`` values from the settled run fails at ff in the
same way as the cold one, with every channel node at ``nan``.
