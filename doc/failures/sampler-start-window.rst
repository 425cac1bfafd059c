Samplers: a shorter start run leaves VREF low
=============================================

The start run settles the ramp network from rest for 20 ns with the clocks stopped, and its
last point holds every node but the channel and pads through the ramp runs' operating
point. Cut to 10 ns at tt, it left VREF at 118.32 mV against 118.50 mV after 20 ns, and the
pad at 108.47 mV against 109.93 mV. The pad is left free in the ramp runs, but VREF is held,
and it would then drift back by 0.18 mV through each ramp. The devices' internal nodes
start at 0 V and draw their charge from the DAC's hold capacitor, and the DAC restores it
with a time constant of about 5 ns.

Fix: the start run keeps 20 ns.
