Strobe duty cycle spread by mismatch
====================================

The plan holds the duty-cycle error from the pads to clk_e within 1.5 ps over the mismatch
seeds. With every transistor of dqs_rx, the delay line and dqs_buf drawing its own
threshold offset, the worst seed at the worst code was 13.9 ps short at tt, 40.8 ps short at
ss and 10.0 ps short at ff. Runs with one block's offsets applied at a time showed that the
receiver's mirror carried most of it, because the input pair had no headroom at ss (see
"Receiver input pair out of saturation at ss"). With the receiver fixed, the worst seed at
ss is 14.8 ps long (seed 12, code 15, where the nominal error is +2.3 ps), and the seeds
spread 5.6 ps rms about the nominal.

What is left cannot be sized away at a sane cost. The 64-fin input pair alone gives about
4.5 ps at the worst seeds, because every millivolt of offset moves the rising and falling
pad crossings apart by about 0.5 ps at 3.8 mV/ps. A quarter of that would need sixteen times
the fins on each strobe pad. The tap gates, the mux tree and the buffer of dly_coarse add a
few picoseconds each (up to 12 ps together at code 192, seed 10), and doubling the mux tree
and the tap gate stacks took only about 1 ps off. The figure is carried into the model's time
budget as measured.

Duty-cycle corrector
--------------------

The fix to build is a duty-cycle corrector between dly_fine and dqs_buf, trimmed in read
training. It is placed ahead of the split into clk_e and clk_o, so it corrects the
receiver, the line at the trained code, dqs_buf's input stage and its own mismatch together.
It is an inverter pair whose first inverter carries binary-weighted pull-up and pull-down
legs, so a code skews the rising edge against the falling one. The code is a sign and five
bits of magnitude, 63 settings in all.

The step of a skewed leg follows the gate delay, which goes as the coarse step (26.1 ps at
ss, 18.6 ps at tt, 14.2 ps at ff). A step of 0.8 ps at ss then gives these figures:

======  ==========  ==========  ============================================
corner  step        range       error to cover, from the mismatch runs
======  ==========  ==========  ============================================
ss      0.8 ps      +/-24.8 ps  -11.5 to +12.5 ps about a nominal of -2.2 to
                                +2.3 ps, plus up to 12 ps from dly_coarse
tt      0.57 ps     +/-17.7 ps  -7.3 to +5.9 ps about a nominal of -2.2 ps
                                (code 240)
ff      0.43 ps     +/-13.5 ps  not rerun, -7.8 to +7.0 ps about -2.7 ps
                                with the first receiver
======  ==========  ==========  ============================================

The residual after the trim is half a step plus the training's resolution.

Read training sets the trim after the strobe delay search. The even bits are sampled on
clk_e and the odd bits on clk_o, so the logic records the left and right failing codes of
each bit's even and odd eyes separately. A clk_e high time that is d too long moves every odd
eye centre d/step codes below the even one. The logic takes the mean of that difference over
the eight bits, moves the trim by the nearest number of trim steps the other way, repeats the
delay search once and places the strobe delay at the mean of the even and odd centres. One
delay search resolves the difference only to about a delay step (1.8 ps at ss), so the mean
over bits whose edges fall at different fractions of a step is what brings it near the
budget. The error grows from tt to ss, so a part trained cold needs the periodic
retraining that the delay code gets.

The corrector has not been built or simulated. The figures above are a design to check
against the 1.5 ps budget once it is.
