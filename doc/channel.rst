Bench channel and pulse responses
=================================

The bench channel is a 40 ohm single-ended trace of 40 mm with 260 ps of delay and
7.0 dB of insertion loss at 4 GHz between 40 ohm ports. It is the project's own model,
and no compliance with a standard is claimed. The bench, that is the channel, the bench
DRAM, its sources and the 200 fF pads, stays nominal at every corner, so the channel
netlist holds no corner parameter.

``dqslice/channel.py`` writes two subcircuits. ``channel_single`` is one trace and is
used for each RDQS leg. ``channel`` holds the DQ trace between two aggressor traces, each
coupled to DQ only.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
     - use in the lane
   * - ``channel``
     - ``c_ag1 c_dq c_ag2 d_ag1 d_dq d_ag2``
     - ``Xchannel ag1_c dq_pad ag2_c ag1_d dram_pad ag2_d channel``
   * - ``channel_single``
     - ``c d``
     - ``Xchannel_t rdqs_t_pad rdqs_t_dram channel_single`` and its ``_c`` twin

The ``c`` ports face the controller and the ``d`` ports face the bench DRAM. Pads are not
included, so you must place the 200 fF at each port yourself.

Construction
------------

Each trace is six RLGC loss sections, spread along its length and joined by chains of
lossless LC cells. The sections carry 60 ps of the delay and every loss term of the whole
trace: dc resistance, a skin-effect branch set (R parallel L, poles from 23 MHz to
30 GHz) and a dielectric branch set (series R-C, poles from 0.28 to 60 GHz). One scale
factor on all the loss terms is solved so that the trace has exactly 7.0 dB at 4 GHz.
The joints carry the other 200 ps as four 10 ps LC cells each, which places the cut-off of
the cells near 32 GHz. No T line is used, because LTRA stalls and TXL and CPL have no valid
ac analysis, and because a T line segment cannot be coupled to its neighbour.

Every section and every cell couples to the neighbouring trace, with a mutual inductance
of 6 % of the line's own inductance and a mutual capacitance of 3 % of its own
capacitance. The larger inductive share is that of an edge-coupled microstrip, whose
field lies partly in air, and it gives far-end crosstalk. The mean of the two shares is
near the 5 % of the first plan. The ground capacitance of each line is reduced by its
mutual capacitance so that every line has the same 40 ohm impedance with its
neighbours quiet.

Loss
----

These figures are from ngspice ``.ac`` runs of ``channel_single`` between 40 ohm ports
(``python3 -m dqslice.channel --report``). The loss is the same at every corner's header.

.. list-table::
   :header-rows: 1

   * - frequency
     - insertion loss
   * - 2 GHz
     - 4.75 dB
   * - 4 GHz
     - 7.00 dB
   * - 8 GHz
     - 10.28 dB
   * - 16 GHz
     - 16.22 dB

The return loss is at least 14.9 dB up to 8 GHz. A coupled line loses a little more than
the single trace, because its outer modes travel at different speeds: 7.10 dB at 4 GHz
for DQ between two neighbours and 7.05 dB for an aggressor with one neighbour.

.. image:: plots/channel_loss.png

The transient pulse of the channel is checked against the inverse FFT of its own S21,
with and without the pads. At tt the pulse of a 1 V, 10 ps edge source through 40 ohm,
with the pads, peaks at 313 mV, and it matches the FFT within 0.1 % in peak.

Crosstalk
---------

The table gives the crosstalk on DQ at each pad when one aggressor is driven with a
VDDQ step (0.5 V at tt) through 40 ohm with the bench DRAM's 25 ps (20 to 80 %) edge,
every port terminated in 40 ohm, with 200 fF pads. Near-end crosstalk appears at the pad
at the aggressor's driven end, and far-end crosstalk at the other end. The channel is
symmetric, so the figures hold whichever end drives.

.. list-table::
   :header-rows: 1

   * - crosstalk on a rising aggressor step
     - one aggressor
     - both aggressors
   * - near end, at the driven end's pad
     - +5.0 mV
     - +10.0 mV
   * - far end, at the other end's pad
     - -8.7 mV
     - -17.4 mV

In the lane the aggressors are driven from the controller end during the write and from
the DRAM end during the read, so each receiver sees the far-end figure. Far-end crosstalk
is negative on a rising aggressor edge because the inductive coupling is the larger. To
first order its size is (kC - kL)/2 times the trace delay times the slope of the
aggressor's own edge at the far end, which the channel tests check with the shares
swapped as well. Near-end crosstalk saturates near (kL + kC)/4 of the launched step.

The coupled subcircuit adds 495 unknowns (nodes and inductor currents) to the circuit
matrix, and each single copy 167, so the lane's three channels add 829. This is about
a tenth more than the T line form, which is small against the lane's transistors.

Pulse responses on transistors
------------------------------

``dqslice/pulses.py`` takes the one-UI pulse responses that the link model needs from the
transistors at one corner. You call ``extract(header_text, cells_text, folder, pu_code,
pd_code)`` with the corner header and cells, and it returns a ``Pulses`` record. From the
command line, ``python3 -m dqslice.pulses --corner ss --pu-code 110 --pd-code 99`` prints
the figures of the table below and writes ``pulses.json``.

It makes two ngspice runs. The first ramps the inputs of two clocked and two idle
samplers over whole clock periods and takes their input capacitance from the charge
drawn. The samplers are placed on the pad as that capacitance, because their clock kick
is periodic and belongs to their offset figures, not to a pulse response. The second
run holds two copies of the pad network in one transient, both with ``lvstl_drv`` at the
given codes (its pull-down legs terminate the read through ``odt_en``), the sampler capacitance, 25 um of pad wire, 200 fF pads and
the coupled channel:

* The read copy has the driver's output enable low and the termination on. The bench
  DRAM (40 ohm, 25 ps edges, 0 V and VDDQ) sends one isolated '1'. The RDQS pair toggles
  from the bench DRAM through its own channel copies into terminated pads and
  ``dqs_rx``, edge-aligned with that bit.
* The write copy sends one isolated '1' from the gearbox nibble through ``qclk_buf``,
  ``ser4`` and the driver into the bench DRAM's 40 ohm termination to VSS, with the
  bench's 2 GHz phases through 50 ohm and 20 ps edges as the lane has them.

Each aggressor sends its own '1' from the DRAM end (read) or the controller end (write)
in an earlier window, so one run gives every pulse. The all-zero level is taken from the
still pad before the victim's launch, and each pulse is the pad voltage less that level.
The run checks that the pad is still within 0.5 mV before each launch, since the
serialiser is clocked and the read samplers are not, and it raises when it is not.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - ``dt_ps``
     - sample spacing, 1 ps
   * - ``read_victim``
     - controller pad for one '1', less ``read_zero_v``, 3 ns from the DRAM's launch of
       the bit (the 50 % point of its source edge)
   * - ``read_aggressors``
     - controller pad for one '1' on aggressor 1 and on aggressor 2, 0.95 ns each, on the
       same kind of axis
   * - ``read_zero_v``
     - controller pad with every source at zero
   * - ``read_reference_ps``
     - rising differential crossing of the RDQS pads for the strobe edge that the DRAM
       launches with the victim bit, on the read axis
   * - ``write_victim``, ``write_aggressors``, ``write_zero_v``
     - the same at the bench DRAM pad, with the axis starting where the bit nominally
       leaves the serialiser (the nibble launch plus 560 ps), as the lane aligns the
       aggressors
   * - ``write_reference_ps``
     - start of the victim bit at the DRAM pad on the write axis, midway between the
       pulse's 50 % crossings less half a UI
   * - ``write_latency_ps``
     - the same instant from the nibble launch

The victim pulses stop 3 ns after the launch, but the channel's skin-effect tail carries
on for tens of nanoseconds. The figure ``read_tail_beyond_window_mv`` sizes the cursors
that the window leaves out at the main-cursor phase, from the channel's own pulse scaled
to the last nanosecond of the run. You must add it to the worst zero of a peak-distortion
eye, or the eye will come out high by that much.

Results
~~~~~~~

These figures are from ``python3 -m dqslice.pulses`` on the schematic at each corner,
with the codes that the lane's plain search found (pu/pd 48/57 at tt, 110/99 at ss,
27/37 at ff). The peak-distortion eyes are the simple ones that the script prints,
worst over the phase within half a UI of the peak, and they leave out the missing tail.
Crosstalk is per aggressor, and the two aggressors give the same figures within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sampler input load, clocked (read) / idle (write)
     - 32.4 / 17.0 fF
     - 28.0 / 15.9 fF
     - 39.1 / 18.0 fF
   * - read main cursor
     - 148.8 mV
     - 142.2 mV
     - 155.0 mV
   * - read first post-cursor
     - 28.7 mV
     - 27.5 mV
     - 29.8 mV
   * - read crosstalk, least / most
     - -7.8 / +8.2 mV
     - -7.5 / +7.8 mV
     - -8.1 / +8.5 mV
   * - read eye, alone / with both aggressors
     - 76.0 / 68.5 mV
     - 72.4 / 65.3 mV
     - 79.6 / 71.8 mV
   * - read tail beyond the window
     - 15.4 mV
     - 14.7 mV
     - 16.1 mV
   * - ``read_reference_ps``
     - 269.4 ps
     - 269.3 ps
     - 269.5 ps
   * - write main cursor
     - 153.5 mV
     - 146.2 mV
     - 160.5 mV
   * - write crosstalk, least / most
     - -8.8 / +9.0 mV
     - -8.3 / +8.5 mV
     - -9.2 / +9.4 mV
   * - write eye, alone / with both aggressors
     - 79.2 / 70.7 mV
     - 74.8 / 62.9 mV
     - 83.6 / 50.6 mV
   * - ``write_latency_ps``
     - 915.0 ps
     - 968.5 ps
     - 881.2 ps
   * - CPU time in ngspice
     - 178 s
     - 117 s
     - 149 s

The write aggressors are launched where the lane launches them, at the nibble launch
plus 560 ps, while the serialiser's real latency moves with the corner. At ff the
aggressors' far-end crosstalk therefore lands on the victim's main cursor, which is why
the write eye with aggressors falls most there.
