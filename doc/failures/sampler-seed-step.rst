Samplers: a longer step moves the seeds' offsets
================================================

The mismatch ramps run at a 4 ps step limit, and their 1,656 time points at tt are nearly
all set by it. At 8 ps, seed 3 at tt took 1,175 time points and 18 % fewer iterations, but
its offsets moved from -0.97 and +1.49 mV to -1.21 and +1.30 mV. Each offset is the
midpoint of two 1 mV ramp steps, so a move of 0.2 mV means that the decision itself
changed near the threshold. The step limit stays at 4 ps.
