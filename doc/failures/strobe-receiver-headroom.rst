Receiver input pair out of saturation at ss
===========================================

At ss the mirror diodes of dqs_rx (eight-fin lvt) sat at 0.36 V to 0.43 V and the tail node
at 0.42 V to 0.47 V, so the input pair had almost no drain-source voltage left and worked in
triode for much of each half period. The pair then had little gain, and the threshold
offset of the mirror reached the pads nearly undivided. Runs at ss with the offsets of one
block applied at a time (code 192, seeds 3, 6, 10, 12, 15 and 16) gave these shares of the
duty-cycle error of clk_e:

==========  =======  =======  =======  =======  =======  =======
block       seed 3   seed 6   seed 10  seed 12  seed 15  seed 16
==========  =======  =======  =======  =======  =======  =======
dqs_rx      -35.0    +16.6    -6.1     +20.5    -21.5    -15.3
dly_coarse  -1.8     +8.5     -12.0    -0.8     -1.5     -4.9
dly_fine    +2.3     +0.1     -0.1     +0.9     +1.5     +0.3
dqs_buf     +0.4     -1.8     -1.5     +0.6     -0.4     -2.1
==========  =======  =======  =======  =======  =======  =======

The shares add up to the error of the run with every block drawn, within 0.5 ps. Inside
dqs_rx (code 0, seeds 3, 12 and 15) the mirror gave -22.8, +18.9 and -13.6 ps, the
squaring inverters -6.6, +5.6 and +1.0 ps, and the input pair -3.6, -4.9 and -4.4 ps.

The mirror is now 32 fins of slvt and the tail switch 16 fins. The diode node sits about
0.12 V lower, the input pair stays saturated, and its gain divides the mirror offset. The
new mirror alone moved the nominal duty-cycle error at ss and code 0 from -4.5 ps to
+15.4 ps, so the squaring inverters are now 20 n-fins over 8 p-fins, which places their
trip point lower in the swing. The cross-coupling devices grew with them to four fins.
With the same seeds at code 0, the receiver's share at ss is now -7.9, +6.1, -2.0, +7.2, -9.1 and
-3.8 ps (6.5 ps rms against 21 ps). The nominal duty-cycle error at code 0 is +1.6 ps (ss),
-0.3 ps (tt) and -0.5 ps (ff), against -4.5, -1.9 and -1.1 ps before. The path draws about
0.3 mA more from vdd at tt while it toggles, and the pads see the same input pair.

A 128-fin input pair was also run. It lowered the receiver's share to 5.5 ps rms, added
4 ps of delay and doubled the receiver's load on the pads, so it was not taken.
