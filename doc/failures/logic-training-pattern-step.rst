Training reads compared against a stale word
============================================

The first bring-up at tt found the ZQ codes and then flagged ``no_eye``: every delay
sweep, at every VREF step, failed on every code. ``rd_train`` stepped its eight pattern
generators from a registered enable that was set in the cycle when a received word
arrived. The step therefore took effect one cycle late, and the second word of each burst,
which arrives in the next cycle, was compared against the first expected word again.

The restart and step of the generators are now decoded from the state, so the generators
step in the same cycle as the received word and the second word meets the second expected
word. The bench sends the two words of a burst on consecutive cycles, which is the case
that showed the fault, and every normal bring-up case fails if it returns.
