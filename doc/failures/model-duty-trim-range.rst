Duty trim short of the 3-sigma strobe part
==========================================

The margin rows and the logic bench's duty cases now judge the strobe parts at +3 and -3
sigma of the mismatch draws' odd timing, not the worst of sixteen draws. At ss the draws
spread the odd timing by 6.2 ps rms about a mean 2.6 ps below the nominal, so the -3 sigma
part lies 21.2 ps below it. The duty trim moves the odd timing by 20.8 ps each way at ss.

The logic bench was run on development copies of the committed model files, converted to
the new strobe tables with the trim's odd shift on clk_o alone and sixteen draws of exactly
that spread at the worst-duty code (``python3 -m dqslice.logicbench --models build/models``).
In ``duty_ss`` the nominal part and the +3 sigma part end within 0.22 ps. The -3 sigma part
ends at trim 31 with ``trim_limit`` raised and -1.94 ps of duty error left, against a limit
of 1.34 ps, so the case fails and is listed as a miss. Its model margin at the trained codes
is 7.7 mV and 0.081 UI, and the parts' own margins are in the margin analysis.

The copies put the ss spread at tt and ff as well, where the trim spans only 16.1 and
12.8 ps each way. There ``duty_ff`` also ends at the trim's limit for both 3-sigma parts,
which says nothing about the real tt and ff draws. The cases are judged again on the model
files that ``make model-data`` writes from the new strobe characterisation.

The fix lies in the strobe path and the corrector: a trim range that covers the 3-sigma
part at ss, or less mismatch in the strobe receiver, whose offset puts about 0.7 ps of duty
error on each mV.

Fix
---

The strobe receiver was doubled and the corrector's unit raised by about a seventh (see "Strobe
duty-cycle error over the mismatch seeds"). On the model files of ``make model-data`` at
commit 4d7896f the trim spans -24.3 to +25.0 ps at ss, and in ``duty_ss`` the -3 sigma part
(18.8 ps below the nominal at its trained code) ends at trim 25, the model's ideal, with
+0.40 ps left. It first still came up with ``trim_limit`` raised, because the logic kept the
flag from its first trim move, which stopped at 31, although the second move brought the trim
back to 25. The flag now says where the trained trim is (see "Trim limit flag kept after the
second move"), and ``duty_ss`` passes.
