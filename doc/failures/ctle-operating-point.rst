Equaliser operating points that end in NaN
==========================================

The first static runs of the read equaliser held every DC figure in one deck: an
operating point, a sweep of the pad from a zero to a one for the headroom, a DC sweep of
the VREF code through decoded code bits for the DC gain, and then .ac at each boost code
after an ``alter`` of the boost bits. The samplers' clocks rested as the strobe buffer
leaves them, one high and one low. Runs at ss failed in three places on different
sizings, each time with NaN on every node: the sweep point after the one where the output
crossed zero, the VREF sweep where the code stepped from 62 to 63 or 63 to 64, and the
operating point of the .ac at code 0. The plain VREF table (the DAC alone, one operating
point) failed at ff on every run.

Three causes were found by taking the deck apart. A sampler whose clock is high holds a
decided latch, and a sweep that moves its input through zero asks Newton to jump to the
other side from the previous point; with both samplers held in reset the same sweeps ran.
A code step switches the VREF tree between points and failed even with the samplers in
reset, while a fresh operating point at each code did not. The VREF tree's unselected
branches and the capacitor nodes of the boost switches that are off have no DC path, and
``.option rshunt=1e12`` (1 pS to ground) let the .ac points pass at ss but not the VREF
table at ff; 1 nS (``rshunt=1e9``) passed both, and adds at most about 0.7 nA to a node
at vdd.

The characteriser therefore runs the DC figures with both samplers in reset, takes the
DC gain from one operating-point run a VREF code, runs .ac and .noise with the pad 10 mV
above VREF so that the decided sampler keeps its side, and sets ``rshunt=1e9`` in every
deck. The plain testbench does the same.
