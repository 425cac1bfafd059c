VREF DAC: full-scale settling over its budget
=============================================

A full-scale code change settled to half a step in 30.15 ns at ss, against 30 ns. The output
is held by the decoupling capacitor and the samplers' local capacitor, about 1.3 pF at ss,
and it charges through the string's Thevenin resistance (about 2.4 kohm at the top tap at ss)
and the four levels of tap switches (about 1.7 kohm, taken from the 5.4 ns time constant).

The bench read each code 8 ns after it changed. A one-step change had not settled by then,
and on a change of many bits the tree's inner nodes share their charge with the output, so
the largest step the bench gave (1.74 mV at tt) was a settling figure. The DC table of the
same DAC over all 128 codes gave at most 1.24 mV.

Fix: the string runs at half its resistance (about 120 uA at tt) and every tap switch has
twice its fins, which together halve the resistance behind the output. This leaves room for
the output network that matches the pad (430 fF behind 20 ohm, and 1 pF), which holds about
a fifth more capacitance than before. The bench now starts from ramped supplies, holds each
code for 20 ns and reads it at the end of its window.

=========================================  ==========  ==========  ==========  ==========
figure                                     tt          ss          ff          ss_cold
=========================================  ==========  ==========  ==========  ==========
full-scale settling to half a step (ns)    15.3        21.3        10.9        20.5
largest step (mV)                          1.184       1.137       1.240       1.136
smallest step (mV)                         1.178       1.104       1.240       1.109
string current (uA)                        118         94          155         94
=========================================  ==========  ==========  ==========  ==========

At ff the step is 0.3 VDDQ over 127 codes at 0.525 V, 1.240 mV, within the 1.25 mV limit.
