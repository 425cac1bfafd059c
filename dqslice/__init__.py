"""x8 DQ data slice: lane scripts, measurements and link model."""
