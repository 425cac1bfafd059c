Read served on codes that had lost their track
==============================================

When an update loses its track, ``track_ctrl`` returns to idle and pulses ``retrain`` in the
same cycle, and the sequencer leaves mission for training one cycle later. In that cycle
``bus_hold`` was already low while the sequencer was still in mission, so a read kept since a
supply step, or a new one, was served at the codes that had just been found off the eye.

In the logic bench case ``vdd_step_tt`` at commit ebb5833 (tt model file at 0.665 V, seed 1)
the update after the 5 % VDD step was lost after 819 cycles, as the step moves the strobe by
more than the window, and the read kept since the step was served one cycle after
``track_lost``, with 2.7 mV and 0.010 UI of margin on the model at those codes, about 40 µs
before the full training ended.

Reads now also wait in the cycle in which ``retrain`` is high (``read_hold`` in
``dq_ctrl_top.sv``), and from the next cycle the sequencer is out of mission. The kept read is
served after the full training, and the case passes.
