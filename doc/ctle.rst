Read equaliser
==============

The read equaliser (``circuits/rx_ctle.sp``) sits between the DQ pad and the two edge
samplers. It is a cascade of two source-degenerated PMOS differential pairs with resistor
loads to VSS. Stage 1 takes the pad on one gate and VREF on the other, and stage 2 takes
stage 1's outputs. Each stage has split tails from VDD (one current source a side), a
resistor Rs between the two sources and a capacitor across Rs, so the stage's gain rises
from its DC value above the zero 1/(2 pi Rs Cs) to its peak gain gm RL at the first pole.
The boost code switches part of each Cs in and out. The samplers take ``outp`` and
``outn`` as ``in`` and ``ref``, and the VREF DAC drives only the equaliser's reference
gate.

Because the pad device must stay saturated with its gate at 0 V, the loads hold only
about 0.12 V (stage 1) and 0.14 V (stage 2), so each stage's peak gain is about
(gm/Id) V_RL whatever its current. The tails mirror a current that a resistor of the same
kind as the loads sets, so the output common mode follows the resistor spread and stays
near its design value at every corner, while the current rises to the fast corner's
resistors (about 1.5 times the slow corner's).

Ports
-----

=========  =========  ======================================================================
port       direction  use
=========  =========  ======================================================================
pad        in         DQ pad
vref       in         read VREF from the VREF DAC
boost0/1   in         boost code, CMOS levels from vdd, code = 2 boost1 + boost0, default 2
en         in         high to run; low turns every tail off (under 1 uA) and the loads pull
                      both outputs to VSS
outp/outn  out        outp less outn rises with pad less VREF
vdd, vss   supply     core supply and ground
=========  =========  ======================================================================

Sizes
-----

Fin counts are nfin times nf. The resistors and capacitors are ideal and scale with
``res_scale`` and ``cap_scale``; the values below are nominal.

===================  ============================  ==============================================
element              size                          reason
===================  ============================  ==============================================
Nin1 (pair)          160 fins pmos_lvt             About 2 uA a fin at ss. A wider, weaker pair
                                                   gains more but compresses the 225 mV swing at
                                                   4 GHz, where Cs shorts Rs.
Rload1               290 ohm                       About 0.12 V, the most that keeps the pad
                                                   device saturated at a zero.
Rdegen1, Cdegen1     341 ohm, 103 fF, and 51 and   Zero near 1.4 GHz at ss at code 2, first pole
                     103 fF switched               near 2.4 GHz.
Ntail1               384 fins pmos_rvt             rvt because lvt tails leak about 2.5 uA at ss
                                                   with en low; wide for current matching.
Nin2 (pair)          256 fins pmos_rvt             rvt, whose higher VSG keeps it saturated with
                                                   its gate low and its drain high.
Rload2               290 ohm                       About 0.14 V, for output range and gain.
Rdegen2, Cdegen2     171 ohm, 205 fF, and 102 and  Zero near 1.4 GHz at ss at code 2.
                     206 fF switched
Ntail2               468 fins pmos_rvt             As stage 1, about 1.2 times its current, so
                                                   that stage 2's output pole stays above 10 GHz.
Nbias, Rbias         48 fins pmos_rvt, 6.6 kohm    1/8 of a stage 1 tail; the large reference
                                                   settles the tail gates within 1 ns of en.
boost switches       100 to 400 fins pmos_lvt      Each capacitor is a crossed pair with a switch
                                                   at each source, so both sources carry the same
                                                   parasitics. The sources sit near 0.45 V, where
                                                   a PMOS switch with its gate at 0 V conducts.
                                                   About 45 to 180 ohm at ss, a pole near 35 GHz.
===================  ============================  ==============================================

The capacitors float between the sources instead of going to ground, so they take no
common-mode charge when ``en`` rises. By estimate, grounded capacitors of the same effect
would take about 1 ns of tail current to charge, whatever the current.

Each sampler input has a 150 ohm resistor in front of its input pair
(``circuits/sampler.sp``, Rin and Rref), which with the pair's gate makes a pole near
50 GHz by estimate (about 180 ohm and 16 fF at ss). The isolation does little: on an earlier sizing of this equaliser at ss
(uncommitted, the same characteriser), the kick left at the apertures was 1.61, 1.48, 1.20
and 0.88 mV at the pad for 1, 100, 300 and 600 ohm, while the noise at the sampler gates
rose from 1.10 to 1.18, 1.30 and 1.39 mV rms. The equaliser's outputs are low-impedance
and the kick is mostly common mode, so the data-dependent part is small without the
resistor; 150 ohm is a compromise, and a smaller value costs less noise.

Characterisation
----------------

``python3 -m dqslice.ctle --corner ss`` runs ``dqslice/ctle.py`` and prints
``name = value`` lines; a run that fails or a figure that cannot be measured ends it with
a message and a non-zero exit. The blocks bench calls ``ctle.characterise`` with the
sampler characteriser's VREF levels; the command line takes them from the DAC's taps at
one operating point. ``--corner ss_cold`` is the ss header at -10 C.

Every deck places the equaliser on the lane's pad network: the bench DRAM's 40 ohm source,
the driver's termination as its 40 ohm equivalent (the driver's own junction capacitance is
left out), 200 fF of pad and the 25 um wire. VREF comes from the VREF DAC at the code
nearest VDDQ/4 through its 15 um wire. Both samplers load the outputs, with their q loaded
by 1.5 fF, clocked by the strobe buffer through the 120 um spine with the byte's other
sampler clocks. Every deck sets ``.option rshunt=1e9`` (see
``doc/failures/ctle-operating-point.rst``).

====================  ======================================================================
figure                how it is measured
====================  ======================================================================
dc_gain               Separate operating points at the VREF code and two codes each side,
                      the pad held at the middle code's level and both samplers in reset;
                      the negative slope of outp less outn against VREF.
boost_db, zeros,      .ac at each code. Boost is the gain at 4 GHz over the gain at 10 MHz.
poles                 Each stage's transfer (stage 2 with its real load) is fitted with one
                      zero and two poles on the magnitude up to 16 GHz, which the fit must
                      follow within 8 %.
cin_ff                Im(I/V)/(2 pi f) of the pad pin, mean over 2 to 4 GHz.
noise                 .noise (no KLU) at the even sampler's gates, behind its isolation
                      resistors, integrated from 1 MHz to 40 GHz and divided by the DC gain.
                      The pad network's resistors are quiet. noise_pad is that in quadrature
                      with 1 mV over the DC gain.
offset                Operating point of each seed (1 to 16, ``.option seed``, mismatch on
                      the equaliser only), pad held at VREF's level; pad less VREF less the
                      output over the DC gain. The magnitude of the mean plus 3 sigma.
headroom              V_sd less the device's own vdssat. Input devices with the pad at 0 V
                      and tails with the pad at a one (225 mV at ss, scaled with VDDQ),
                      from a DC sweep with the samplers in reset. headroom_any is every
                      input and tail device at both levels; headroom_transient is the same
                      devices over the PRBS, and goes negative on every edge.
compression_db        One transient with four copies of the equaliser: a PRBS7 of 64 bits at
                      8 Gb/s with the pad between 0 and the one, the same at one eighth of
                      the swing about the same centre, and two static pads 15 mV each side
                      of the centre. Outputs at every aperture (clock crossing plus 20 ps),
                      each about its mean, the full run fitted to the small one by least
                      squares; the loss of gain in dB.
kick_mv               The two static copies, one deciding 1 and one 0: the change of outp
                      less outn at the apertures that the pads' change does not explain
                      through the DC gain, halved, pad-referred, worst aperture. It counts
                      the other sampler's reset kick and any of the deciding sampler's own
                      that reaches the shared outputs.
delay_ps              Small-swing copy, pad crossing of its centre to the output's crossing
                      of its mean, mean over the edges.
settle_ps             en is high at the operating point, low for 1 ns and then rises; the
                      time until every 250 ps mean of outp and outn stays within 3 mV of
                      the last.
====================  ======================================================================

One corner cost 96 to 128 CPU s in the runs below: the transient 63 to 70 s, the static
runs 7 to 15 s and the sixteen seeds 19 to 41 s.

Short bench
-----------

``python3 -m dqslice.ctle --rows`` measures only what the boost code and the DC gain need:
the VREF DAC's taps at one operating point, the five VREF step operating points of
``dc_gain`` and the .ac at the four boost codes, each stage fitted as above. It runs no
noise, offset or transient deck, so a corner costs about 6 to 13 CPU s of ngspice. When
signoff runs it, the bench reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and works in
``$SIGNOFF_DIR/equaliser``. Otherwise ``--corner`` names the corner and ``--folder`` the
run folder. A failed run, a missing cell or a figure that cannot be measured prints
``ctle: failed`` and no figures, and the exit code is 1.

=========================  ==========================================================
figure                     meaning
=========================  ==========================================================
ctle_dc_gain               DC gain from the VREF steps, as ``dc_gain``
ctle_boost_db              boost at 4 GHz at the default code 2
ctle_boost_rise_db         smallest rise of the 4 GHz boost from one code to the next,
                           negative when the boost falls with the code
ctle_zero_ghz, _high       lower and higher stage zero at the default code
ctle_boost_db_code0 to 3   boost at 4 GHz at each code
ctle_rows_spice_cpu_s      ngspice CPU seconds of the run
=========================  ==========================================================

Schematic figures of the short bench on commit c0f09d1, run with signoff's variables set
by hand to the corner's header and every cell of ``circuits/``:

=========================  =======  =======  =======
figure                     tt       ss       ff
=========================  =======  =======  =======
ctle_dc_gain               1.127    0.868    1.290
ctle_boost_db              6.00     5.73     5.15
ctle_boost_rise_db         0.74     0.45     0.99
ctle_zero_ghz              1.86     1.42     2.57
ngspice CPU s              13.3     6.2      10.4
process CPU s              15.2     7.9      12.1
=========================  =======  =======  =======

The planted faults in ``tests/faults`` change a copy of ``circuits/rx_ctle.sp``. At ss on
the same commit, ``ctle_boost_bits_swapped.patch`` (each boost bit on the other bit's
capacitors) gives a boost of 3.80, 5.73, 5.00 and 6.17 dB at codes 0 to 3, so
``ctle_boost_rise_db`` is -0.72 dB while the default code still gives 5.00 dB and the DC
gain is unchanged. ``ctle_degeneration_digits.patch`` (Rdegen2 entered as 711 ohm) gives a
DC gain of 0.441 and 11.90 dB of boost at the default code, with the lower zero at
0.40 GHz. The whole blocks bench at ss on commit c0f09d1 with that patch runs to its end
and gives trained margins of 10.9 mV and 0.099 UI (model), against 29.7 mV and 0.177 UI
without it in the CI run of 7ca7577. The samplers' offset difference at the pad grows from
12.9 to 24.7 mV, the pad noise from 1.71 to 3.37 mV rms, and the pulses are over-equalised.

Results
-------

Schematic figures of ``python3 -m dqslice.ctle`` at the default boost code 2 on commit
3c8e184 (the tt run read the cell one comment-only edit before it). Budgets are the
architecture's, judged at ss unless stated.

==========================================  ============  =======  =======  =======
figure                                      budget        tt       ss       ff     
==========================================  ============  =======  =======  =======
DC gain, pad to output                      at least 0.8  1.127    0.868    1.290  
boost at 4 GHz, dB                          4 to 6        6.00     5.73     5.15   
lower stage zero, GHz                       1.2 to 2.0    1.86     1.42     2.57   
higher stage zero, GHz                      1.2 to 2.0    1.88     1.43     2.57   
stage 1 highest pole, GHz                   at least 10   22.1     20.6     25.2   
stage 2 highest pole, GHz                   at least 10   11.1     10.2     12.5   
compression, 0/225 mV PRBS, dB              under 1       1.29     0.93     1.36   
noise at the pad, equaliser, mV rms                       0.95     1.26     0.80   
noise at the pad with samplers, mV rms      at most 1.6   1.30     1.71     1.11   
offset, 3 sigma of 16 seeds, mV             at most 15    14.9     14.9     15.3   
pad capacitance, fF                         at most 15    5.2      5.1      5.4    
current, mA                                 at most 2.4   1.76     1.48     2.28   
current with en low, uA                     under 1       0.04     0.82     0.02   
input headroom at a zero, mV                positive      70.0     21.5     87.2   
tail headroom at a one, mV                  positive      78.7     50.8     102.7  
any device at either level, mV                            70.0     21.5     87.2   
kick at the apertures, pad-referred, mV     small         2.25     1.22     2.39   
output common mode, V                                     0.134    0.136    0.140  
delay, ps                                                 3.6      10.5     0.6    
settling after en, ps                       about 1000    750      1000     750    
wrong decisions in the PRBS                               0        0        0      
CPU s                                                     115      96       128    
==========================================  ============  =======  =======  =======

At ss_cold (the ss header at -10 C, same commit) the input headroom is 106.2 mV and the tail
headroom 56.8 mV, with a DC gain of 1.107, 6.67 dB of boost and 1.74 dB of compression.

Boost by code at ss, with each stage's fitted zero: code 0 3.80 dB (zeros 2.62, 2.66 GHz), code 1 5.00 dB (zeros 1.83, 1.85 GHz), code 2 5.73 dB (zeros 1.42, 1.43 GHz), code 3 6.17 dB (zeros 1.16, 1.18 GHz).

Open items
----------

The pad noise misses its 1.6 mV cap at ss with 1.71 mV rms. The equaliser's share is
1.26 mV at the sampler gates to 40 GHz; at its own outputs, without the isolation
resistors, it is 1.15 mV (1.63 mV at the pad with the samplers), and 1.18 mV to 25 GHz at
the gates (1.65 mV). Sizings with weaker, wider input pairs reached 0.94 mV at the outputs
with about the same DC gain, but compressed the PRBS by 1.7 dB, because at 4 GHz Cs shorts
Rs and the pair sees the full swing undegenerated. More current would lower both, but the
fast corner already draws 2.28 of its 2.4 mA, since the tails follow the resistors to hold
the common mode. A smaller isolation resistor saves about 0.1 mV.

The offset is at its budget: 14.9 mV at tt and ss and 15.3 mV at ff. From the fin counts
alone (25 mV over the root of the fins), the stage 1 pair and the stage 2 pair referred
through stage 1's gain should each give about a third of the variance; the shares were not
separated by runs. Widening the tails brought ss from 16.2 to 14.9 mV. A wider stage 1 pair
would cut it further and cost range at 4 GHz, as above.

Compression is 0.93 dB at ss but 1.29 dB at tt, 1.36 dB at ff and 1.74 dB at ss_cold,
where the gain and boost are higher; the budget is judged at ss only. The boost reaches
6.00 dB at tt and 6.67 dB at ss_cold at the default code, outside the ss window.

During every PRBS edge the input devices leave saturation (headroom_transient about
-90 mV at ss); the static headroom, which the budget judges, stays positive.

The kick counts whatever reaches the shared outputs, including the deciding sampler's
own kickback, so it is an upper bound on the other sampler's reset kick. The PRBS run is
64 bits of PRBS7, not the whole sequence, to keep the corner near 100 CPU s.
