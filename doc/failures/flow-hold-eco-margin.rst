Layout fault caught by less than a picosecond
=============================================

The first form of the layout fault (``tests/faults/hold_eco_after_route.patch``) removed
the hold buffers of the worst fast-corner hold path that passed any. On the layout of
commit a41e8e7 that path held one buffer, and the fault's run at that commit failed the
hold_slack row with only -0.68 ps at the fast corner (+18.1 ps at the slow one). The flow
repairs hold to a 10 ps margin (``HOLD_SLACK_MARGIN``), and one small buffer is worth about
10 to 12 ps at the fast corner, so removing a single buffer leaves a repaired path near zero. The
catch then hangs on a fraction of a picosecond, and a small change in placement or routing
would turn it into a pass.

Fix. The ECO now takes the worst hold path that passes a chain of two or more hold
buffers and removes the whole chain, and it stops the flow with an error when no path has
one, so that a missing chain is a crash and not a pass. On the same layout it removed two
buffers, and the row failed with -14.1 ps at the fast corner and -8.7 ps at the slow one.

A trap met on the way: OpenROAD's ``remove_buffers`` reads its arguments with
``get_cells``. Handed a Tcl list of cell objects as one argument, it found no cell of that
joined name (warning STA-0349), and with no cell left it removed every buffer of the design,
1,201 of them with the clock trees, which took setup to -3.7 ns (on the layout of the logic
before the run trackers were shared). The ECO passes the cell names as separate arguments
(``remove_buffers {*}$dropped``), and the flow's log shows "Removed 2 buffers".
