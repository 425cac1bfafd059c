Read VREF trained below the eye's middle
========================================

With the transistor models of the CI run, the logic trained every VREF about 10 codes
(12 mV) below the middle of the link model's 1e-12 contour at each corner, and the margin
at ss was -29.2 mV against -14.1 mV at the contour's best point. The training burst was
32 bits of PRBS7 on each bit. The read pulse has a long positive tail and no negative
cursor, so the worst zero is a lone zero after a long run of ones. PRBS7 holds only short
runs in 32 bits, so its highest zero sat 22 to 31 mV below the peak-distortion worst zero,
while its lowest one (a lone one) was within a few millivolts of the worst one. The
passing VREF range was therefore centred low.

Each bit now reads a burst that opens with a lone one after the idle bus and holds a lone
zero after 27 or 28 ones, with odd bits one bit earlier than even bits so that the
neighbours are high during a victim's lone zero. The logic and the link model share the
definition, and the model's margins at seed 1 went from -11.6, -29.2 and -7.6 mV to -2.8,
-24.2 and 2.0 mV at tt, ss and ff. The tail after 31 UI cannot fit in a 32-bit burst, so
VREF still trains 1 to 3 codes low at ss.
