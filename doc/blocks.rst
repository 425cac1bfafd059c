Blocks of the transistor lane
=============================

Every block is one hand-written SPICE subcircuit in ``circuits/NAME.sp``, named as the file.
The file begins with a short title comment, then the ``.subckt`` line with exactly the ports
below, in this order. Supply ports always come last.

Ports
-----

=============  ==========================================================================  =====================
block          ports, in order                                                             supplies
=============  ==========================================================================  =====================
qclk_buf       ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3             vdd vss
ser4           d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 dout                        vdd vss
leg_gate       din code0 code1 code2 code3 code4 code5 code6 g0 g1 g2 g3 g4 g5 g6          vdd vss
leg_pu         g0 g1 g2 g3 g4 g5 g6 pad                                                    vddq vss
leg_pd         g0 g1 g2 g3 g4 g5 g6 pad                                                    vss
lvstl_drv      dout oe odt_en pu0 .. pu6 pd0 .. pd6 pad                                    vdd vddq vss
odt            en pd0 .. pd6 pad                                                           vdd vss
rx_ctle        pad vref boost0 boost1 en outp outn                                         vdd vss
sampler        in ref clk q qb                                                             vdd vss
vref_dac       code0 .. code6 vref                                                         vdd vddq vss
dqs_rx         rdqs_t rdqs_c rd_en clk                                                     vdd vss
dly_coarse     clk_in csel0 csel1 csel2 csel3 clk_out                                      vdd vss
dly_fine       clk_in fsel0 fsel1 fsel2 fsel3 clk_out                                      vdd vss
dcc            clk_in dsgn dm0 dm1 dm2 dm3 dm4 clk_out                                     vdd vss
dqs_buf        clk_in clk_e clk_o                                                          vdd vss
retimer        q_e q_o clk_e clk_o rd_en rdata0 rdata1 rdata2 rdata3 rclk                  vdd vss
zq_replica     pd0 .. pd6 pu0 .. pu6 mode zq_pin cmp_in ref                                vdd vddq vss
zq_cmp         cmp_in ref clk up                                                           vdd vss
=============  ==========================================================================  =====================

``rx_ctle``, ``sampler``, ``dqs_rx``, ``dly_coarse``, ``dly_fine``, ``dcc``, ``dqs_buf`` and ``zq_cmp`` take a parameter ``mismatch=0``. With ``mismatch=1`` every transistor draws its own threshold offset (``delvtrand``, sigma 25 mV/sqrt(nfin x nf)) from the run's seed.

Codes are binary with bit 0 the least significant. Every code, enable and select is a static
CMOS level (0 or vdd) from the logic.

Timing
------

The unit interval is 125 ps (8 Gb/s). The four quarter-rate phases ``ck_in0`` to ``ck_in3``
run at 2 GHz with 50 % duty, ``ck_inK`` rising 125 ps x K after ``ck_in0``. The serialiser sends
``d0`` first and ``d3`` last in each 500 ps nibble.

The read equaliser ``rx_ctle`` takes the DQ pad and the read VREF, and both samplers take its
``outp`` and ``outn`` as ``in`` and ``ref``. ``outp`` less ``outn`` rises with the pad less
VREF. Its boost code is ``boost1`` x 2 + ``boost0`` (the ``BOOST`` register, 2 after reset),
and ``en`` is the read termination's enable, so it is on from the read turnaround and its
outputs settle within the static preamble; with ``en`` low it draws under 1 uA and both
outputs sit at VSS (``doc/ctle.rst``).

The read strobe runs at 4 GHz, edge-aligned with the read data. ``sampler`` decides on the
rising edge of its ``clk``, and so does ``zq_cmp``, which holds ``up`` until its next decision. The even sampler takes ``clk_e`` and the odd sampler ``clk_o``,
and ``clk_o`` is the complement of ``clk_e``. The retimer's ``rdata0`` is the first bit in time
of each nibble (even, odd, even, odd) and the nibble is stable around the rising edge of
``rclk``, which is the delayed strobe divided by two. Each sampler clock has its own divider,
and ``rd_en`` low holds both in reset.

The strobe delay code is n = 16 x coarse + fine, so ``csel`` is the high nibble and ``fsel``
the low nibble of n.

``dcc`` sits between ``dly_fine`` and ``dqs_buf`` and trims the high time of the delayed
strobe. Its code c runs from -31 to +31 in sign and magnitude: ``dsgn`` is 1 when c < 0 and
``dm0`` to ``dm4`` hold the magnitude of c. A positive code lengthens the high time of ``clk_out``, so
``clk_o`` rises later against ``clk_e`` plus one unit interval, and a negative code shortens
it. Code 0 leaves the duty cycle within about 1 ps of its value at the input. Change the code
only while no read is in flight, because a change while an edge passes through the cell moves
that edge by part of a step.

The trim must reach the strobe part at three times the 90 % upper bound of the draws' pooled
sigma, on each side, because the margin rows judge that part (see the margins note). Mismatch
moves the path's odd timing mostly in ``dqs_rx`` (its mirror above all) and in ``dly_coarse``,
which together carry about 36 of the 38 ps2 at ss and code 240 on the first sizing. ``dqs_rx``
is twice that sizing, which halves its share for 0.58 mA more at tt while ``rd_en`` is high,
and the corrector's load drivers have 5-fin pull-downs, which set its unit to about 1.14 ps at
ss. Schematic figures at the worst duty code (commit 487f32d, ``python3 -m dqslice.strobe
--trim-at`` with the corner's termination code):

======  ==========  ============  ===================  ==========  =========
corner  delay code  largest step  range                monotonic   sweep CPU
======  ==========  ============  ===================  ==========  =========
ss      241         1.31 ps       -35.4 to +35.1 ps    yes         249 s
tt      242         1.09 ps       -26.5 to +28.0 ps    yes         264 s
ff      240         0.93 ps       -21.3 to +22.1 ps    yes         250 s
======  ==========  ============  ===================  ==========  =========

The draws against these ranges are in "Strobe duty cycle spread by mismatch" and "Duty trim short
of the part at the sigma's upper bound".

Devices, passives and wires
---------------------------

Transistors are the kit's ``nmos_rvt`` and ``pmos_rvt`` (lvt and slvt where a reason is
given), with instance names starting with ``N``. Every device carries its junction
estimate: ``adej`` and ``asej`` of 1.0e-15 m2 per fin and ``pdej`` and ``psej`` of 1.3e-7 m
per fin, times ``nfin`` (and ``nf``).

Resistors and capacitors are ideal elements whose values are multiplied by ``res_scale`` or
``cap_scale``. Every net inside a block carries 0.15 fF x ``cap_scale`` x ``wire_scale`` to
``vss``. Nets between blocks carry 0.20 fF per um at these lengths, placed by the lane deck:

=====================================================  ========
net                                                    length
=====================================================  ========
strobe spine, dqs_buf to the farthest sampler          120 um
qclk phase, clock spine to ser4                        50 um
pad to driver and samplers                             25 um
vref_dac to samplers                                   15 um
retimer to the logic edge, each bit                    40 um
=====================================================  ========

The corner header sets ``vdd``, ``vddq``, ``res_scale``, ``cap_scale``, ``zq_ref_ohm`` and the
temperature. The project's own decks add ``wire_scale`` (1, or 2 in the doubled-wire run).
