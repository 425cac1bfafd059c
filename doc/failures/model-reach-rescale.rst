Reach rescaling beyond the ladder's cut-off
===========================================

The model finds reach by multiplying the read pulses, in frequency, by the ratio of the
trace's transfer at the new loss to its transfer at 7 dB, both taken from the channel's
own ladder. The ratio was applied up to 40 GHz and tapered out by 60 GHz. The ladder's
lossless LC cells cut off near 30 GHz, where both transfers fall by more than 100 dB,
and their ratio reached about 1e6 at 33 GHz for 8 dB. The transistor pulses hold a
little numerical content there, so on the pulses of the last full run at ss the
peak-distortion eye went from 51.7 mV at 7 dB to -7.9 V at 8 dB. The bisection for reach
still ended near the true crossing, because the margin was already below zero where the
blow-up began, but every figure past about 7.5 dB was meaningless.

The ratio is now tapered out between 16 and 24 GHz, two to three times the Nyquist
frequency of 4 GHz and below the first frequency (about 19.7 GHz at 8 dB) where the
ratio of two ladders exceeds one for a higher loss. On the same pulses the eye at ss
falls steadily, 70.4, 51.7, 35.0, 18.9 and 4.0 mV at 6, 7, 8, 9 and 10 dB, and the
margin at 7 dB is unchanged. tests/test_model_rescale.py holds a sharp one-UI pulse and
the synthetic corner to bounded, steadily shrinking results.
