Unknown-output check that fired on known values
===============================================

The Icarus drivers in ``logic/tb/`` check every output for X once reset has been seen. The
first version used ``$isunknown({gen_valid, gen_word, nibble_valid, nibble})`` and reported
an unknown output on every qclk cycle, although each signal printed as 0 and
``$isunknown`` of each one alone returned 0. In Icarus 13 the result of ``$isunknown`` on a
concatenation depended on where the call stood in the expression, so the check was not
trustworthy.

The drivers now reduce the outputs with xor and compare against X
(``(^{...}) === 1'bx``), which is exact because any X or Z bit makes the reduction X. A test
removes the reset of ``nibble`` in a copy of ``tx_gearbox`` and expects the run to fail, so
you will see it if the check ever stops working.
