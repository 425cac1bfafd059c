Duty-cycle trim left off by the burst and the samplers
======================================================

Read training on the logic bench, with the model files of the transistors and a trim table
of 0.55, 0.75 and 0.45 ps a code at tt, ss and ff, left every part with clk_o early. Each
figure is the odd timing left at the trained delay and trim, against the limit of one trim
step and a delay step over the ratio (1.08, 1.44 and 0.88 ps). These are model figures from
``python3 -m dqslice.logicbench`` on trim tables that were not measured.

======  ===============================================================
corner  odd timing left, by the part's offset from the nominal
======  ===============================================================
tt      -1.63 ps (0), -0.73 ps (-7.9 ps), -1.43 ps (+7.9 ps)
ss      -2.34 ps (0), -2.26 ps (+12 ps), -2.26 ps (-12 ps), -2.59 ps (+12.5 ps)
ff      -0.53 ps (0), -1.23 ps (-5.2 ps), -1.63 ps (+5.2 ps)
======  ===============================================================

The trim was measured on the lone zeros of the even DQ bits against those of the odd DQ
bits, at the trained VREF codes. Their neighbours' lone zeros lie one bit earlier for an
even DQ bit and one bit later for an odd one, so crosstalk moved the edges of the two sets
differently, and more so away from the VREF at which their runs centre alike. With the
offsets of the even and odd samplers made equal, the same runs still left -1.08 to -0.69 ps
at tt, -0.08 to -1.68 ps at ff and -1.59 to -3.01 ps at ss.

Each DQ bit now also reads a trim burst, which is its training burst one bit earlier with a
one after it. Its lone zero therefore lands on the bit's other sampler, with the same
neighbours and the same bits around it for 29 UI before it. In every delay sweep that can
move the trim, each code is read with both bursts, and the trim follows the mean over the
eight bits of each bit's own clk_e middle less its clk_o middle. The same bench on the same
models then left the residuals below, all within their limits.

======  ===============================================================
corner  odd timing left, by the part's offset from the nominal
======  ===============================================================
tt      -0.53 ps (0), -0.73 ps (-7.9 ps), -0.84 ps (+7.9 ps)
ss      -0.16 ps (0), -0.09 ps (+12 ps), +0.66 ps (-12 ps), -1.16 ps (+12.5 ps)
ff      -0.08 ps (0), +0.03 ps (-5.2 ps), +0.17 ps (+5.2 ps)
======  ===============================================================

Two smaller terms remain. Each bit's two lone zeros are decided by its two samplers, whose
offsets differ, and an offset moves a lone zero's slow falling edge more than its fast
rising edge. In the sampler tables of these models the clk_o samplers sit 2.0 to 3.7 mV
above the clk_e samplers on average over the eight bits, which leaves about -0.3 ps. The
nominal ``odd_ps`` also changes by up to 1.4 ps across the fine codes of one coarse step,
and the measurement takes it at the edges of the runs rather than at the final delay.

A Python copy of the algorithm was used to compare schemes on these models at slips 0 and 1,
three seeds each. A pair of bursts that also moved the lone one to the other sampler
cancelled most of the offset term (mean residual at slip 0 of -0.02, -0.27 and -0.12 ps
against -0.27, -0.41 and -0.31 ps at tt, ss and ff), but its lone zero had to move one bit
earlier in the training burst, which weakens the worst zero of the VREF sweep. It was not
kept. A third burst that moved only the lone one helped at tt and ff (-0.01 and +0.14 ps)
but not at ss (-0.42 ps), for a third read at every code, and it was not kept either. The
same copy showed that at an odd slip at ss the byte's passing run can jump to the band two
UI away, where ``odd_ps`` differs by about 2 ps from the band the lone zeros were measured
in. The sweeps that move the trim therefore cover only the codes within 88 of the delay
trained so far, for the byte's run as well as for the lone zeros.

At an odd slip at ff the model's only passing band lies near delay code 27, and the lone
zeros' runs are cut by code 0. The copy then left +1.7 ps on average, with negative margins
for every scheme, the old one included. The duty cases run at slip 0.

On the committed model files, whose trim tables were measured on the strobe path, the duty
cases at ss and ff ended within their limits (-0.35 to +1.21 ps, limits 1.43 and 0.87 ps).
At tt the committed model's eye lies at the start of the delay range, and at slip 0 the byte
passes from code 0 to 66. Every lone zero's run is then cut by code 0, so its middle moves
up by half the part that is cut, and the bits' clk_e and clk_o runs are cut by different
amounts. The nominal part ended at +2.08 ps and the part at +8.1 ps at +3.80 ps (limits 1.10
and 1.07 ps), and ``duty_tt`` is a listed miss. Comparing the later edges alone would take
out the cut but not the samplers' offsets. In the Python copy at tt, bit 0's later edges lay
3 codes apart against 1.6 codes of odd timing. A delay range that holds the whole eye band
at every slip, or word alignment that prefers an uncut band, would remove the cause. Neither
has been tried.
