Tracking updates lost on edge noise and at the end of the range
===============================================================

Two faults of the first tracking update showed in the blocks bench's crossings of the judged
strobe parts, after the logic bench's crossings of the nominal part had passed.

One read a code decides each failing edge of the update's windows, and at ss the receiver's
noise on the slow edges of the read eye moves a found edge by up to four codes from one
update to the next. The update stored the found edges as they came and placed its next
windows around them. In the crossing of the -3 sigma part on the ss model of the blocks
bench (at commit 4c2ea8d, seed 1) the upper edge was found at 179 once, four codes late, and
the next update's upper window began at 175, where the byte's run had already ended, so the
update lost its track at -6 °C. The stored edges now go halfway to the found ones, rounded
towards them, and the delay is set to the middle of the stored edges. That halves the
scatter, and a run that moves one code an update is still followed without lag. A run that
moves faster is followed with a lag of about its move per update, so the edge window E must
cover twice the move between updates and two steps. At the datasheet's slew the move is
under one code an update at every corner, and the reset value of 4 covers it.

At ff a delay code is short (0.89 ps) and the run is wide (the +3 sigma part trains on 38 to
154), and no band one UI away fits the 256 codes. As the die heats, the lower edge nears
code 0 and the lone zeros, which reach 22 to 24 codes below the byte's run, pass at code 0,
so the lower window could not show them failing first. In the crossing of that part on the
ff model file the update lost its track at 62 °C and at every step after it, each time
followed by a full training. An update whose window reaches an end of the range now finds
the byte's edge there as before but keeps the trim and the stored lone-zero reach on that
side, because the lone zeros' split cannot be read from a cut window. The odd timing moves
about 1.2 ps over the whole range at ff, about one trim step. With both changes every
crossing of the nominal and the plus and minus 3 sigma parts on the tt, ss and ff model files
followed the whole range without a lost track (logic bench cases ``crossing_ss_part`` and
``crossing_ff_part``).

The same noise can fail one read inside the run, at the window's inner end, where the byte
and every lone zero must pass. In the crossing of the -3 sigma part on the tt model of the
blocks bench at commit de798fd the update at 9 °C found the byte failing at code 97, the last
code of its lower window and four codes inside the run, and lost its track. A miss at the
inner end of a window is now read once more before it counts. With the three changes the 18
crossings of the nominal and the plus and minus 3 sigma parts, on the committed model files
and on the blocks bench's models of tt, ss and ff, followed the whole range with no lost
track.

A ZQ rerun after a settled supply step, added with this work, first opened the bus hold for
one cycle in the cycle that the step's quiet time ended, because the update was allowed in
that cycle and barred in the next while ZQ ran. An update is now also barred in the cycle of
a ZQ tick, and the Icarus scenario ``step`` of ``tb_track.sv`` shows the hold rising only
when the update starts, 435 cycles after the tick.
