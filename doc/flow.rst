The logic through the OpenROAD flow
===================================

The control logic (``logic/*.sv``, top ``dq_ctrl_top``, without the testbenches in
``logic/tb``) goes through the kit's stock OpenROAD flow scripts for asap7 in
``$FLOW_HOME``, driven by ``flow/config.mk``. Synthesis uses the slang front end built into
Yosys (``SYNTH_HDL_FRONTEND = slang``) at the slow corner (``CORNER = WC``), and the flow
times and repairs the design at the slow and the fast corner together
(``CORNERS = slow fast`` with the WC and BC Liberty lists). Every cell keeps a free site on
each side in placement (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1), and the detailed router's seed is fixed
(``OR_SEED = 1``). After the clock tree is built the constraints are read again with the
tree in place (``flow/post_cts.tcl``) and the timing is repaired, and the flow's own
post-tree repair is off (``SKIP_CTS_REPAIR_TIMING = 1``). The flow's ``make lvs`` fails as
installed on this machine, so it is not called.

The flow bench
--------------

The flow is the bench ``flow`` of ``signoff/lane.toml``, which runs ``python3 -m
dqslice.flow`` once, with no corner of its own, because the flow times its own slow and
fast corners. ``make flow`` runs the same command. The bench runs the flow at three threads
in ``build/flow``, then times the routed design with ``flow/timing.tcl``: the final
database, the parasitics that OpenRCX extracted from it, the committed constraints and
propagated clocks, at each corner. It prints these figures:

=========================  =============================================================
figure                     meaning
=========================  =============================================================
``setup_slack_ns``         worst setup slack over both corners (row setup_slack)
``hold_slack_ns``          worst hold slack over both corners (row hold_slack)
``route_violations``       detailed router's violations after its last iteration (row route_violations)
``setup_slack_slow_ns``    each check's worst slack at each corner, and so on for fast and hold
``flow_cpu_s``             CPU seconds of every process that the bench started
=========================  =============================================================

The bench is one process that waits for each of its make calls, so its children's CPU time
at the end (``RUSAGE_CHILDREN``) is the flow's own. It also prints the wall and CPU time of
each flow step that ran, from the time line that the flow writes at the end of each step's
log. It fails when the flow fails, when a figure or a time line is missing or garbled, or
when no path was timed. ``make flow-plot`` draws the routed layout from the flow's final
GDS (``flow/plot_layout.py``, KLayout with the platform's layer colours).

The work folder stays in ``build/flow`` inside the project, and not in the sign-off's own
folder, because a planted fault's copy of the project must find the routed layout there.
Before each run the bench takes a SHA-256 digest of the files that the flow reads from the
project up to the routed layout (``flow/config.mk``, ``flow/post_cts.tcl``, the SDC and
``logic/*.sv``) and compares it with the one stored in ``build/flow/inputs.sha256``:

* With no folder, as in a clean clone and in CI, the whole flow runs.
* With another digest, or none, the folder is removed and the whole flow runs. A change to
  ``flow/config.mk`` or ``flow/post_cts.tcl`` therefore starts again, which ORFS's make
  alone would not do.
* With the same digest the folder is kept, and ORFS's make remakes only the steps that it
  finds stale by file times. After a checkout that touches the logic or the SDC that is
  still the whole flow. When nothing is stale only the timing step runs, the figures are
  those of the layout already in the folder, and ``flow_cpu_s`` counts only this run.

``flow/timing.tcl`` runs every time, so a change to it needs no new layout. A change to the
tools in ``$FLOW_HOME`` is not seen, so remove ``build/flow`` after one (``make clean``).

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
14-bit addition, and ``TRIM_SCALE``'s one 23-bit addition. ``TRIM_MOVE`` is as it was before
the trackers were shared (commit b90ff24).

The PRBS checker's error count, a 16-bit count of ones added to a 32-bit total in the cycle
of its word, missed by up to 0.5 ns. It now counts the word's misses the cycle after (a
registered miss word and an adder tree), so its count lags the word by a cycle.

Results
-------

One run of the flow bench at commit a41e8e7, the logic of commit 75a1a95 with the shared
run trackers, at three threads beside other runs on this machine. It ran through
``signoff run --only spec,faults`` on a configuration that held only this bench and its
fault beside the locked limits, from an empty ``build/flow``. The same run at commit 35e2641,
where only a comment in ``flow/config.mk``, the fault and the documents had changed, found
another digest in ``build/flow``, started again and gave the same figures in 14.2 minutes
and 33.4 CPU minutes. Figures are from the routed layout, timed by OpenSTA at each
corner with the parasitics that OpenRCX extracted:

=====================================  ============  ============  =========================
figure                                 slow          fast          limit
=====================================  ============  ============  =========================
worst setup slack                      +24.4 ps      +120.0 ps     at least 0 (setup_slack)
worst hold slack                       +38.7 ps      +9.1 ps       at least 0 (hold_slack)
detailed router's violations           0                           0 (route_violations)
=====================================  ============  ============  =========================

The worst setup path runs from the reset synchroniser, on the word clock, through a buffer
and an inverter into the synchronous clear of the receive gearbox's window register, a path
of one ``qclk`` period. The two clocks' trees are built apart, and the word clock reaches
its registers about 117 ps later than ``qclk`` at the slow corner, which that path pays.
The worst hold path runs from the training data input ``trn_data[13]`` into read training's
``lead_word`` at the fast corner. The synthesised logic has 10,166 cells (1,220
registers), and the flow adds 369 hold buffers after the tree is built, for 234 endpoints.
The die is 58.1 um square at 45 % core utilisation. ``doc/plots/flow_layout.png`` (drawn
by ``flow/plot_layout.py`` from the same run's GDS, metals M2 to M6 only) shows the routed
block.

The bench took 14.1 minutes of wall time and 33.1 CPU minutes (``flow_cpu_s`` 1,985 s),
which fits the flow's 40 CPU minutes in the CI ledger. The detailed router took 26.5 CPU
minutes over five iterations (2,847 violations after the first, 303 after the second, none
after the fifth). The first two iterations route every net and cost about 9.2 CPU minutes
each.

=========================  ==========  ==========
steps                      wall (s)    CPU (s)
=========================  ==========  ==========
synthesis                  25          26
floorplan                  27          31
placement                  83          120
clock tree                 30          47
global route               40          78
detailed route             560         1,591
fill and final report      46          56
timing step and make       30          36
=========================  ==========  ==========

In the CI run of commit 9e669bf the bench ran beside the blocks and lane benches, whose
ngspice runs hold a core each, and gave the same slack and violations in 19.5 minutes of wall time and
36.6 CPU minutes (``flow_cpu_s`` 2,194 s), 29.6 of them in the detailed router. The layout
fault's rerun in the same CI run took 63 s and 1.6 CPU minutes (``flow_cpu_s`` 98.8 s) and
read a hold slack of -14.1 ps at the fast corner and -8.7 ps at the slow corner.

Cost of the flow
----------------

Each run below is the whole flow at three threads on this machine, from an empty folder.
The first three are on the logic of commit 3e4fd09, before the run trackers were shared.

===============================================  =========  ==========  ==========  ============
run                                              cells      route CPU   total CPU   router start
===============================================  =========  ==========  ==========  ============
configuration of commit 3e4fd09, seed fixed      13,258     41.8 min    52.6 min    3,605
a free site each side of every cell              13,258     33.3 min    41.1 min    3,539
that, and global routing adjustments on M2, M3   13,258     32.2 min    40.0 min    3,059
a free site each side, shared trackers           10,166     26.5 min    33.1 min    2,847
===============================================  =========  ==========  ==========  ============

The route CPU holds the global and the detailed router, and the router start is the
detailed router's violation count after its first iteration. The first run gave the same
figures as the run recorded before at commit b90ff24 (+41.0 ps setup at the slow corner and
+7.1 ps hold at the fast one), which took 99.5 CPU minutes at two threads beside more runs.
The free site cut pin access, which the global and the detailed router each run, from about
3.5 CPU minutes to 18 s each. No cell abuts another any more, and pin access then works on
14,743 groups of cells instead of 10,067, most likely each cell alone instead of rows of
abutting cells. With it
setup at the slow corner was +39.1 ps and hold at the fast one +7.1 ps. The global routing
adjustments (0.50 on M2 and 0.35 on M3 instead of the platform's 0.25) moved wire off M2
and took a sixth off the router's first count, but saved only a CPU minute, within what
runs on this loaded machine vary, so they are not used. ``ABC_AREA = 1`` gave 14,119 cells
against 13,258, so it is not used either.

Two more spreads were tried on the logic of commit 3050b88 (with read training's last sweep
over every delay code), each a whole flow at three threads beside other runs, against the
committed configuration on the same logic (2,039 CPU s, 1,680 of them in the detailed
router, +23.2 ps setup and +10.8 ps hold): 35 % core utilisation with a placement density of
0.50 took 2,040 CPU s (+26.6 ps, +7.2 ps), and 35 % with two free sites each side of every
cell 1,925 CPU s (+36.5 ps, +6.6 ps). The detailed router's first iteration took 9.8 and 9.7
CPU minutes against 9.2, with 2,715 and 2,545 violations after it against 2,736, so its
cost is not set by the room between cells. Neither is used: the larger die saves at most
6 % of the flow's CPU time.

The layout fault
----------------

``tests/faults/hold_eco_after_route.patch`` is the deliberate layout fault for the
sign-off (``[[fault]]`` in ``signoff/lane.toml``). It adds a post-route ECO, run through the
flow's ``PRE_FINAL_REPORT_TCL`` hook after ``6_1_fill.odb`` is loaded. The ECO times the
routed layout with placement wire estimates, takes the worst fast-corner hold path that
passes a chain of hold buffers, reads its slack of about 10 ps as spare, removes the chain
and joins its nets without routing them again. The fault's ``build`` is ``make
flow-finish-clean``, which calls the flow's ``clean_finish`` on ``build/flow``, so that the
bench in the copy remakes only the fill, the final report, the GDS and the timing. The
copy keeps every result that make looks at on the way (``needs``), because past 3 GB of
build the sign-off leaves out large files that a run does not read.

At commit c563686, on the layout above, the ECO removed two hold buffers before
``training.override_vref[11]``, and the hold_slack row failed with -14.1 ps at the fast
corner (-8.7 ps at the slow one), with setup and the router's count as before. The bench in
the copy took 72.7 CPU s, and the fault 73 s of wall time in the sign-off. At commit 35e2641
the fault failed the row with the same -14.1 ps, in 68.8 CPU s and 55 s. With a 3.2 GB
file added to ``build`` for a try, the sign-off left four files of over 1 MB out of the
copy (that file and three report pictures), and the rerun still remade only the finishing
steps. A first form of the ECO that removed one hold buffer missed hold by only 0.7 ps
(``doc/failures/flow-hold-eco-margin.rst``).

