Runs side by side read a half-written .spiceinit
=================================================

The CI run of 93ca9d8 lost the blocks bench at ff: ngspice exited 1 in strobe mismatch
seed 4, so every row of the blocks bench at ff had no value and the sign-off failed. The
same deck ran without a fault on this machine. A later run here of the blocks bench at tt,
beside the lane bench, lost the nominal part run the same way, and its log showed the
cause: "Unknown model type bsimcmg_va - ignored", then "Unable to find definition of model
pmos_rvt". The run had started without the kit's OSDI devices.

Every run writes the folder's ``.spiceinit`` (threads, compatibility mode and the ``osdi``
line of the kit) as it starts, and ngspice reads that file at start-up. The part runs go
four at a time in one folder, so one thread truncated and rewrote the file while another
ngspice was reading it, which then read it empty or cut short. It depends on timing, so
it struck one run in a few hundred and not the same one twice.

The fix writes the file only when its text differs, and then to a file of its own that
replaces the old one whole (``os.replace``), so a reader sees the old file or the new one.
A test rewrites it from eight threads while another reads it and sees nothing else. A log
that names an unknown model type now voids the run (``spice.check_log``). A failed run of
the strobe, sampler, pulse or lane benches is also repeated at finer step limits before the
bench gives up (``spice.run``), which covers a solver failure on one host's arithmetic; it
would have recovered this failure too, at the cost of a second run.
