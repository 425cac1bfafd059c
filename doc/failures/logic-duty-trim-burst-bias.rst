Duty-cycle trim biased by the burst
===================================

The first trim measurement in ``rd_train`` kept, for each DQ bit, the longest passing run
over delay of all its ``clk_e`` bits and of all its ``clk_o`` bits, and moved the trim by
the difference of their middles. On the link model with no odd timing error at all, these
middles lay 4 to 9 delay codes apart, and the sign followed the slip's parity (+5.5 codes at
an even slip and -4.2 at an odd one on the synthetic tt model, +7.5 and -10.9 on the tt
model file). Training would have set the trim 10 to 20 codes off.

The two sets hold different bits of the burst. At an even slip the lone one after the idle
bus and an even DQ bit's lone zero are both ``clk_e`` bits, while the ``clk_o`` set holds the
zero after the lone one and the ones beside the lone zero. Their passing runs are bounded by
different edges of the pulse, whose long positive tail makes the falling edges slower than
the rising ones.

The trim was then measured on the lone zeros alone, those of the even DQ bits against those
of the odd DQ bits. They follow the same run of ones and sit one bit apart, so one set is
decided by ``clk_e`` and the other by ``clk_o`` at either slip. With the same VREF, no
sampler offsets and no odd timing error their runs centred on the same code at tt and ss,
but the neighbours and the samplers still differed between the sets (see "Duty-cycle trim
left off by the burst and the samplers").

Each DQ bit now compares its own two lone zeros, one from the training burst and one from a
trim burst that is the training burst one bit earlier.
``test_each_bit_centres_its_clk_o_lone_zero_below_its_clk_e_one_by_the_odd_timing`` checks
the model's side of this on the synthetic tt model, and
``test_trim_cancels_the_odd_timing_error`` checks the logic on ideal reads.
