Read driver one nibble late
===========================

The first read driver returned ``4304`` at slip 0 where ``3040`` was sent, which is the
same stream one nibble later. Two faults added up. The qclk generator started low, so its
rising edges fell halfway between the word edges instead of on them, and the driver waited
on ``@(posedge qclk)`` right after a word edge, which races with that edge.

Both clocks now rise together every word (qclk starts high), and the driver places each
nibble by delay, half a qclk period before the edge that takes it. The first nibble is
taken on a word edge, so received word j holds stream bits 16 j + slip to 16 j + slip + 15.
The round-trip test checks every slip against this rule, and a wrong slip must give errors.
