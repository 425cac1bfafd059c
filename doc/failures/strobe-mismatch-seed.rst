Mismatch seeds that drew the same offsets
=========================================

The first mismatch runs added ``.option seed=N`` after the corner header, which already sets
``.option seed=1``. The later option did not take effect, so seeds 1 and 2 gave every
transistor the same threshold offset. The check that compares the drawn offsets of each
seed with those of the others stopped the run.

Each mismatch deck now includes a copy of the header in which its own seed replaces the
header's. The check stays in, together with the one that every transistor of the strobe
path reports a distinct, non-zero offset.
