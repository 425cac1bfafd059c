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
   failing input. It now holds the part's new codes, and a new test takes its failing input
   from the same model file with the read pulses taken through 16 dB at 4 GHz, where the +3
   sigma part's VREF code of bit 1 lies 3.5 codes off the middle of its run: the reporting
   form returns that miss and the plain form fails on it.

Kept
   Yes, merged at 3050b88. On that commit, with nothing else changed:

   - ``python3 -m dqslice.blocks --corner tt`` (schematic runs, the model fitted to them):
     ``training_check_failures`` 0 against 1 on 12e4cd5. The +3 sigma part trained to
     delay code 222 and trim -12; realised on transistors there (seed 6 at scale 2.176,
     +15.11 ps against the model's +15.08 ps) it keeps +2.39 ps of odd timing at its trim,
     against +4.71 ps at delay 29 before, so ``strobe_part_trim_margin_ps`` is +0.24 ps
     against -2.09 ps. The -3 sigma part stays at delay 36 and trim 18 (+1.00 ps). The
     bench's CPU time was 2060 s. The reach's bring-ups at each loss still print checks that
     their codes miss (VREF codes off the middle of their runs); the reach takes those codes
     as trained and does not count them.
   - ``python3 -m dqslice.logicbench --jobs 2``: 24 cases pass, ``duty_tt`` and
     ``vref_offset`` are listed misses; ``duty_tt`` now misses on the odd timing left (see
     above), and its listed reason says so.
   - ``python3 -m dqslice.flow`` (OpenROAD, three threads): setup slack +23.2 ps, hold slack
     +10.8 ps, no router violations, 2039 CPU s.

   The trim at tt is still measured on lone-zero runs that the ends of the range can cut
   (``doc/failures/logic-duty-trim-residual.rst``). In the transistor lane a band two UI
   away passes at a slip two bits away, so the sweep over every code, which compares at the
   slip found, sees only the band of that slip there.
