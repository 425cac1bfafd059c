Serialiser mux edges that moved with the data
==============================================

The first mux had one branch a bit, each a three-high stack with the slot clocks
(``ck_k`` and ``ckb_k+1``) next to the shared node and the data next to the rail. At tt
the dout edges came 71 to 89 ps after the clock when rising and 52 to 77 ps when falling.
The shared node rose in about 100 ps, so each edge still carried the previous bit, and the
narrowest isolated bit in the PRBS7 pattern was 96 ps wide.

The slot is now decoded once per phase by a NAND2 and a NOR2, and each branch is a
two-high stack of slot and data devices. That made every slot alike, but an edge still
moved by about 4 ps depending on whether the branch's bit had changed since the previous
nibble. The node between the two devices of an idle stack floats and keeps the level
of the last time its slot was open, and it shares that charge with the shared node when
the slot opens again.

The fix is a one-fin device on each stack node that clears it (pull-down stack) or sets
it (pull-up stack) while ``ck_k`` is low. Every rising edge then lands at the same time,
as does every falling edge, to within 0.1 ps, and the four slots agree to 0.05 ps at tt.
If you resize the branches, keep the reset devices. Without them the error returns as
pattern-dependent jitter that the slot-width figures average away.
