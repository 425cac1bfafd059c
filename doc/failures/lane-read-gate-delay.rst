Read gate shorter than the trained strobe delay
===============================================

The first lane run at ss on the logic's codes gave 63 read errors in 128 bits, while the
pad sampled at clk_e and clk_o plus the sampler's aperture decided all 128 bits right at
the trained VREF. Training put the strobe delay at code 136, about 546 ps or 4.4 UI. The
delay range at ss is 3.3 UI, so the longest passing run of codes lies one UI later than at
tt and ff (codes 62 and 149, about 2.4 UI).

``rd_en`` falls one strobe period after the last postamble edge at the pads, which is
only 2 UI later, so the delayed strobe's last edges never reach the retimer. The
received nibbles then stand one nibble off the sent ones, with a garbage nibble at the
end, and no bit slip lines them up.

The fix is a read gate that follows the trained delay: ``rd_en`` must fall only once the
delayed postamble has passed, that is one strobe period plus the delay of the trained
code after the last edge at the pads. It is not made yet, and the row of error-free
PRBS at every corner stands in ``signoff/pending``.
