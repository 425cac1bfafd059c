The logic through the OpenROAD flow
===================================

The control logic (``logic/*.sv``, top ``dq_ctrl_top``, without the testbenches in
``logic/tb``) goes through the kit's stock OpenROAD flow scripts for asap7 in
``$FLOW_HOME``, driven by ``flow/config.mk``. Synthesis uses the slang front end built into
Yosys (``SYNTH_HDL_FRONTEND = slang``) at the slow corner (``CORNER = WC``), and the flow
times and repairs the design at the slow and the fast corner together
(``CORNERS = slow fast`` with the WC and BC Liberty lists). After the clock tree is built the
constraints are read again with the tree in place (``flow/post_cts.tcl``) and the timing is
repaired, and the flow's own post-tree repair is off (``SKIP_CTS_REPAIR_TIMING = 1``). The
flow's ``make lvs`` fails as installed on this machine, so it is not called.

``make flow`` (``python3 -m dqslice.flow``) runs the flow in ``build/flow``, then times the
routed design with ``flow/timing.tcl``: the final database, the parasitics that OpenRCX
extracted from it, the committed constraints and propagated clocks, at each corner. It
prints the worst setup and hold slack over both corners (``setup_slack_ns``,
``hold_slack_ns``), each corner's own (``setup_slack_slow_ns`` and so on), and the detailed
router's violation count after its last iteration (``route_violations``), and it fails when
the flow fails or a figure is missing. ``make flow-plot`` draws the routed layout from the
flow's final GDS (``flow/plot_layout.py``, KLayout with the platform's layer colours).

Constraints
-----------

``flow/dq_ctrl_top.sdc`` is in ps and fF, as the asap7 platform is.

=====================  ===========  ==========================================================
clock                  period       source
=====================  ===========  ==========================================================
``wclk``               2,000 ps     word clock, 500 MHz
``qclk``               500 ps       quarter-rate clock of the gearboxes, from the same source
``rclk``               500 ps       the retimer's nibble clock, from the delayed read strobe
=====================  ===========  ==========================================================

Every cell and net is derated by 5 % early and late, and the clocks carry 20 ps of setup
and 10 ps of hold uncertainty.

======================================  =============================  ================================
ports                                   budget                         reason
======================================  =============================  ================================
register bus, commands, training data   400 ps in, 0 ps hold           a fifth of the word clock
codes and enables to the analog blocks  400 ps out, 0 ps hold          settled well before use
``zq_up``                               400 ps in, 0 ps hold           held between ``zq_clk`` edges
``tx_valid``, ``tx_nibble``             100 ps before ``qclk``         the serialiser's load edge
``rx_nibble``                           260 to 330 ps after ``rclk``   the retimer's nibble timing
======================================  =============================  ================================

The word clock's ports count from its mean arrival at the registers once the tree is built
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``), because the logic on the other side of
those ports shares the tree. The nibble ports keep their clock at the port, because the
serialiser and the retimer are clocked from outside it. The retimer presents each nibble
175 to 230 ps before ``rclk`` rises and holds it 270 to 310 ps after, over the corners and
wire loads of ``benches/retimer_tb.sp``, and the window above sits inside that.

Three groups of paths keep only a bound, each with its reason in the SDC: the asynchronous
inputs (``rst_n``, ``supply_good``, ``vddq_changing``), which pass two-flop synchronisers;
the read FIFO's Gray pointer and memory from ``rclk`` to ``qclk``, bounded by an ``rclk``
period; and ``rd_en``, which clears the FIFO's write side while ``rclk`` is stopped.

Changes to the logic for timing
-------------------------------

The first run missed setup by 1.9 ns at the slow corner on the word clock, in one path:
read training's trim move, which summed eight doubled centre differences, multiplied by the
ratio, rounded and limited the result in one cycle (about 3.9 ns). Read training now takes
the sum, the product and the move in states of their own. ``GATHER`` reads one run tracker
a cycle through one 9-bit adder and adds the doubled middle into the 14-bit sum,
``TRIM_SCALE`` takes the product by shift and add over 8 cycles, and ``TRIM_MOVE`` takes
the move from the registered product. The trackers hold no centre adder. The last code of
each sweep is compared a cycle ahead and registered, because the trackers take it in the
same cycle as their own comparison. ``GATHER``'s path holds a decrement, a 9-bit and a
14-bit addition, and ``TRIM_SCALE``'s one 23-bit addition. ``TRIM_MOVE`` is as it was in the
run below (commit b90ff24, before the trackers were shared). The flow has not yet been run
on the shared trackers (commit 75a1a95).

The PRBS checker's error count, a 16-bit count of ones added to a 32-bit total in the cycle
of its word, missed by up to 0.5 ns. It now counts the word's misses the cycle after (a
registered miss word and an adder tree), so its count lags the word by a cycle.

Results
-------

One run of the flow on the logic of commit b90ff24, with the constraints and scripts as
committed with this page: the make call that ``make flow`` makes, at two threads beside
other runs on this machine, then ``python3 -m dqslice.flow`` on its folder, which found the
flow up to date and ran the timing step. Figures are from the routed layout, timed by
OpenSTA at each corner with the parasitics that OpenRCX extracted:

=====================================  ============  ============  =========================
figure                                 slow          fast          limit
=====================================  ============  ============  =========================
worst setup slack                      +41.0 ps      +119.7 ps     at least 0 (setup_slack)
worst hold slack                       +38.0 ps      +7.1 ps       at least 0 (hold_slack)
detailed router's violations           0                           0 (route_violations)
=====================================  ============  ============  =========================

The worst setup path runs from the word clock's toggle in the transmit gearbox into the
quarter-rate shift register, a path of one ``qclk`` period. The two clocks' trees are built
apart, and the word clock reaches its registers about 130 ps later than ``qclk`` at the slow
corner, which that path pays. The synthesised logic has 13,258 cells (1,718 registers),
7,900 of them in read training and its 25 pass-run trackers. The die is 66 um square at 45 %
core utilisation. ``doc/plots/flow_layout.png`` (drawn by ``flow/plot_layout.py`` from the
same run's GDS, metals M2 to M6 only) shows the routed block.

The run took 54 minutes of wall time and 99.5 CPU minutes. The detailed router took 70 CPU
minutes of it over five iterations (3,605 violations after the first, none after the
fifth), and its pin access, which the global router runs too, about 13 minutes. A run at
30 % utilisation needed as long for the router's first iteration and was stopped. The flow
is therefore a make target and not a bench of the sign-off: CI already misses its CPU
budget (``signoff/pending``), and a bench of 100 CPU minutes, with the layout fault that
would run it again after the other benches, does not fit in 240 CPU minutes or in 45
minutes of wall time. The rows setup_slack, hold_slack and route_violations and the layout
fault stay in ``signoff/pending`` until it does.
