Checker that locked on a stuck-low input
========================================

The first ``prbs7_chk`` locked after one word that its received history predicted without
a miss. An all-zero word passes that test, because zero xor zero predicts zero, so a read
path stuck low locked the checker and counted 112 bits with no errors out of 8 words of
zeros. The lock now also requires a non-zero history, which PRBS7 always has (it never
holds seven zeros in a row). Once locked, the checker's own register cannot reach zero.
The test ``test_stuck_or_garbage_input_does_not_lock`` feeds all zeros, all ones and an
alternating pattern, and none may lock.
