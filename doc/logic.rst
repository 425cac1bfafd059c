Logic
=====

The logic runs on the 500 MHz word clock ``wclk``, with the 2 GHz ``qclk`` for the gearboxes
and ``rclk`` from the retimer. The data path is built. The control modules are not built
yet, and their rules are given here so that they are built to them.

Data path
---------

==============  ====================================================================
module          function
==============  ====================================================================
prbs7_gen       PRBS7 (x^7 + x^6 + 1) words, bit 0 first in time, seedable
prbs7_chk       self-synchronising checker, locks after one clean word, counts errors
                and bits
tx_gearbox      16:4 from ``wclk`` words to ``qclk`` nibbles, nibble 0 first
rx_gearbox      4:16 from nibbles to words, with a bit slip of 0 to 15
==============  ====================================================================

The lane script runs these in Icarus. The write nibbles come from ``prbs7_gen`` and
``tx_gearbox``, and the read nibbles, taken from the retimer at each rising edge of
``rclk``, go back through ``rx_gearbox`` and ``prbs7_chk``.

Control, not built yet
----------------------

``zq_loop`` searches ``pd_code`` against the external reference and then ``pu_code``
against the replica, both 7 bits. A single comparison can be wrong when a code lands
within the comparator noise of the level, so every comparison is taken as a majority of
several decisions, and the crossing is confirmed at code-1 and code+2 before the pair is
accepted. The model answers the loop's comparisons with seeded comparator noise, so that
a confirmation that flags good parts shows up in the logic bench.

``rd_train`` sweeps the strobe delay at the VDDQ/4 VREF code, then VREF per bit, then the
delay again. It centres on the middle of the longest unbroken run of passing codes, even
where one end of the range cuts that run, because at ff the range can hold two failing
bands and no fixed fraction of a UI in codes is known to the logic. Its cocotb cases put
the eye at strobe phases across a whole UI at every corner.

The link model takes the duty-cycle error of the strobe from the pads through
``dqs_rx``, the delay line and ``dqs_buf`` to ``clk_e`` and ``clk_o``, at the worst delay
code over the mismatch seeds, because one delay code serves both edges and training
cannot remove it.
