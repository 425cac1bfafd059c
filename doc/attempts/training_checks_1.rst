Training checks, attempt 1: a last sweep over every delay code
==============================================================

Change
   ``rd_train`` (``logic/rd_train.sv``) gets a fifth sweep. When the window of the trim
   sweeps reaches code 0 or code 255, the byte is swept once more over all 256 delay codes
   after the last trim move, at the trained VREF codes and trim. If the middle of its best
   run lies inside the window, the window's delay is kept. If it lies outside, the delay
   moves there and one more trim sweep reads the window around the new delay. That sweep
   moves the trim only by more than one step, and a move is followed by a sweep of the
   window that sets the delay. Windows clear of both ends are not swept again.

   The first form tried put the sweep over all codes straight after the VREF sweep, ahead
   of any trim move. On the tt model file the +3 sigma part then still trained to delay code
   29 (23028 cycles), because at trim 0 the band cut by code 255 is the shorter one. In a
   scan of the model's reads for that part at its trained VREF codes (seed 1001), the two
   bands were 60 and 56 codes long at trim 0, 59 and 61 at trim -6 and 59 and 66 at trim
   -12. The sweep was therefore moved behind the trim.

Runs
   Commit b09021d, the logic as committed save one comment line, on the committed model
   files (``dqslice/data/model_C.json``) and seed 1. These are model figures.

   - ``python3 -c "from dqslice import logicbench; print(logicbench.bringup(logicbench.DATA/'model_tt.json',
     FOLDER, 1, part_sigma=3.0, report_checks=True))"``
   - ``python3 -m dqslice.logicbench --jobs 2``, against the same command at commit 2a5ed45

Figures
   ========================= ================================ ================================
   figure                    commit 2a5ed45                   commit b09021d
   ========================= ================================ ================================
   +3 sigma part at tt       delay 29, trim -12, 18628 cycles delay 222, trim -12, 27180 cycles
                             (37.3 µs)                        (54.4 µs)
   its checks                "delay: code 29 is in a run of   none fail
                             59, the longest is 66"
   logic bench               24 pass, ``duty_tt`` and         24 pass, ``duty_tt`` and
                             ``vref_offset`` listed misses    ``vref_offset`` listed misses
   ``normal_tt``             17084 cycles (34.2 µs)           21449 cycles (42.9 µs)
   ``zq_stop_late`` (tt)     24995 cycles (50.0 µs)           29360 cycles (58.7 µs)
   ``normal_ss``, ``_ff``    20654 cycles (41.3 µs)           20654 cycles (41.3 µs)
   ``zq_rerun_pause`` (ss)   30936 cycles (61.9 µs)           30936 cycles (61.9 µs)
   ========================= ================================ ================================

   Every case passes or misses as before and ends on the same codes, apart from the cycle
   counts of the tt cases and the delay codes of the phases cases. ``phases_tt`` trained
   35, 55 and 67 against 36, 56 and 68 in three of its eight phases, and ``phases_ss``
   179 against 180 in its last. The cause of these one-code moves was not traced. ``duty_tt`` now gets past the +3 sigma part's delay
   check and misses on the odd timing left: +2.03 ps for the +3 sigma part (trim -12, ideal
   -14) against a limit of 1.93 ps, and -3.84 ps for the -3 sigma part (trim 18, ideal 22)
   against 1.84 ps. The nominal part ends at -1.71 ps against 1.84 ps. The blocks bench's
   ``training_checks`` row was not run, and neither was the flow. Yosys (``read_slang`` of
   every module, ``synth -top dq_ctrl_top``) gives 7660 generic cells with no latch.

   The test of ``bringup(..., report_checks=True)`` used this part's delay miss as its known
   failing input. It now holds the part's new codes, so the reporting of a miss and the
   plain form's error have no failing input left in the tests.

Kept
   The change is kept. It removes the delay check's failure for the +3 sigma part at tt and
   leaves every other case's result. The listed reason of ``duty_tt`` no longer describes
   its failure, and the trim at tt is still measured on lone-zero runs cut by an end of the
   range. In the transistor lane a band two UI away passes at a slip two bits away, so the
   sweep over every code, which compares at the slip found, sees only the band of that slip
   there.
