Trim limit flag kept after the second move
==========================================

Read training moves the duty trim at most twice. The first move takes the trim to the code
that the lone-zero comparison asks for, clamped to -31 or +31, and the second move corrects
it when more than a trim step is left. The logic raised ``trim_limit`` whenever a move reached
an end of the range and kept it, so a part whose first move stopped at 31 and whose second
move settled at 25 came up flagged although its trim was inside the range.

On the model files of ``make model-data`` at commit 4d7896f this flagged the -3 sigma strobe
parts at ss (trim 25) and at ff (trim 23) in the logic bench's ``duty_ss`` and ``duty_ff``
cases. ``trim_limit`` now follows the last move, so it is raised only when the trained trim
sits at -31 or +31, which is a part that the trim cannot reach. The test
``test_bringup_of_a_part_reports_the_trim_limit`` still sees the flag for a part beyond the
range.
