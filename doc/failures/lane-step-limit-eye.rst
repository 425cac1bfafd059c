Lane pad eye lower at a 4 ps step limit
=======================================

The short runs (two words each way) of the 4 ps deck with the tanh clocks kept the pad eye
within 0.4 mV and 0.004 UI of the 2 ps deck at tt and ss. The full run at tt (eight words,
codes 48,57,56,30,8, commit 4f7bb15 against d0f85d8) did not. Its eye height was 68.64 mV
against 69.85 mV, 1.21 mV lower, while the width, energy and write margins stayed close.
The full eye is set by the worst of 128 bits and their aggressor phases, which the 32 bits
of the short run do not hold, so a short run does not bound the error of the full one.

Nothing has been changed for it yet. A 3 ps limit would be the next step to try, and it
must be checked with a full run at tt against the 2 ps deck, because the short window does
not show the error.
