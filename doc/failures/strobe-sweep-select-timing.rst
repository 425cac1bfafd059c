Fine select moving under a measured edge
========================================

The code sweep holds each fine code for one strobe period and moves the selects between
the falling edge of one code leaving the fine line and the rising edge of the next one
entering it. The first schedule allowed 45 ps from the select source to the end of the
select buffers. At ss the buffers' outputs cross half vdd 31 to 53 ps after the source
starts, and the gap between the two edges is only about 60 ps at fine code 15, so a
select crossed 0.6 ps inside the guard around code 8's falling edge. The run's own check,
which compares every select crossing with the measured edges at ``co`` and ``fi``, stopped
the sweep.

The schedule now centres the band of select crossings in the gap, and a fine change whose
gap is shorter than the band and both guards gets a spare period, as a coarse change
does.

The ss sweep with that schedule still showed two smaller faults of its own. Where the
coarse code crosses a multiple of four, the predecoded tap enables, which are driven by
one- and two-fin gates, were still settling one period after the change, so codes 64, 128
and 192 read about 1 ps late and the step after each came out at -0.4 ps. Code 8 read 1 ps
early, because the eight-cell fine loads were switched in there for the first time since
power-up and still held their power-up level. A coarse change now gets two spare periods,
and the sweep starts with every fine load switched in for three periods. These two changes
have been run only on the stand-in path of the tests.
