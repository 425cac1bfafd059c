Lone-zero reach kept from training in a cold update
===================================================

A tracking update reads a window around each stored failing edge of the byte's run, widened
on the outer side by how far the lone zeros' runs reach past the byte's run. Every lone zero
must fail at the window's first code, or the update cannot tell where its run begins and
raises ``track_lost``. ``rd_train`` measured that reach once, at the end of training, and
kept it for every update after.

A delay code spans fewer picoseconds when the die is cold, so the same reach in time covers
more codes. On the ss model file the +3 sigma strobe part trained at 105 °C with a reach of
17 codes below the byte's run. In the logic bench case ``crossing_ss_part`` at commit
ebb5833 (seed 1) the 109th update, at -3 °C, started its lower window at code 78 with the
stored edge at 99, and the even bits' lone zeros still passed there, because cold they
reached 21 codes below the run. The update was lost and a full training recovered.

Each update now measures the reach again from its own windows (the first code at which any
lone zero passes in the lower window and the last in the upper) and stores it with the new
edges, so the next window starts at the reach of the temperature it last read. The same case
then followed all 115 steps from 105 to -10 °C without a lost track, and ended with 31.8 mV
and 0.195 UI on the model at -10 °C.
