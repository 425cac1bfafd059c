VREF DAC: a DC sweep of the code stalls on the lane network
===========================================================

The first VREF table on the lane's pad network swept the code with a ``.dc`` of a control
voltage whose bits drove the seven code inputs. Each point took about 50 s at tt, because
every code change left some branches of the switch tree floating and ngspice fell back to
gmin stepping at almost every code. A full table would have cost close to two CPU hours a
corner.

The table now comes from one operating point that prints all 128 taps of the string,
and three more at codes 0, 64 and 127 that print the output itself. The output at each
code is its tap plus the drop across the tree, interpolated between those three codes.
The drop is set only by gate and junction leakage and stays within a few microvolts at
tt, so the table holds the output of every code to well under a step. The four operating
points cost about 15 CPU s a corner.
