Corrector's positive steps shrinking at ss
==========================================

In the first sizing of ``dcc`` the inverter that drives each switched load bank had an 8-fin
pull-down and an 8-fin pull-up. The trim unit is set by the pull-down, because both banks
act on a falling edge of their loaded node. At ss the negative half of the trim came out at
-20.3 ps with steps of 0.52 to 0.75 ps, but the positive half reached only +18.3 ps, and its
steps fell from 0.75 ps near code 0 to 0.32 ps at code 31.

The positive bank sits on ``lag2b``, which is driven from the first stage's output. That
output is low for the shortened part of each period only, about 100 ps at ss, and with all
31 load units switched in the 8-fin pull-up did not bring ``lag2b`` back to vdd in that
time. Each further load then started its falling edge from a lower level, so it moved the
edge less. The same effect made the negative steps smaller at the bottom codes, because
those codes shorten the first stage's low time further.

The pull-up of both load drivers is now 16 fins. The pull-down stays at 8 fins, so the unit
is unchanged. The same bench then gave -20.9 ps and +22.0 ps, every step between 0.46 and
0.79 ps. These figures come from a schematic bench of the corrector alone, behind the fine
line and loaded by ``dqs_buf``, with two strobe periods a code. The figures of the strobe
path are in "Strobe duty cycle spread by mismatch".
