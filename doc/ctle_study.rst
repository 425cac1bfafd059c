Read equaliser candidates on the model
======================================

The read equaliser (rx_ctle, in the architecture's section "Read front end") is one or two
source-degenerated PMOS pairs in cascade between the DQ pad and the two samplers. Before it
is designed as a circuit, transfers that such stages can have are judged on the link model
at the point that the logic trains to, with the best point beside it (U4), at each corner's
own passive spread and device gain (V1, V2, V11, V12). Every margin, eye and reach figure
here comes from the model, on the model files of ``make model-data`` (``dqslice/data``) of
the flat receiver, as they were committed before b121677. Only the device figures come from
ngspice (a DC run of single ``pmos_lvt`` devices). No figure comes from a circuit of rx_ctle.

The model files committed since b121677 hold read pulses and sampler offsets taken through
the transistor equaliser, and ``ctle_study.equalised`` refuses them, because a transfer
applied to them would equalise twice. The study's figures below therefore cannot be rerun
on the committed files as they stand.

Stage model
-----------

Each stage has resistor loads to VSS that hold about 0.12 V, so that a pad device stays
saturated at a zero. Its transfer from the differential input to the differential output is

    H_s(f) = G_s (1 + j f/fz) / ((1 + j f/fp1) (1 + j f/fp2)),   G_s = A_peak fz / fp1,

    A_peak = (gm/Id) V_RL / (1 + (gds/Id) V_RL),   V_RL = 0.12 V.

fz and fp1 are set by Rs and Cs between the sources, and fp2 is the load pole. A candidate
is named by its values at ss: ``1x z1.2 r2`` is one stage with fz = 1.2 GHz and fp1 = 2 fz,
and ``2x z1.2 r1.6/1.3`` is two stages with fz = 1.2 GHz, the first with fp1 = 1.6 fz and the
second with fp1 = 1.3 fz. Every stage has fp2 = 10 GHz at ss. The cascade's DC gain G is the
product of the stages' G_s.

Device gain
~~~~~~~~~~~

``benches/pmos_gm_dc.sp`` holds pmos_lvt devices of 100, 150 and 250 fins with the source at
0.45 V and the drain at 0.12 V, sweeps the gate to find where each carries 0.6 mA, and
takes gm from that sweep and gds from a drain sweep at that gate. The deck also prints the
device's own gm, gds and Cgg at the operating point, and ``ctle_study.device_figures``
refuses a run whose swept and operating-point figures differ by more than 2 %. The study
takes 250 fins, whose gate capacitance stays under the 15 fF input limit.

======  =====  ======  ===========  ======  =======
corner  fins   gm/Id   gds/Id       A_peak  Cgg
                       (1/V)                (fF)
======  =====  ======  ===========  ======  =======
tt      100    10.33   0.623        1.153   4.72
tt      150    12.76   0.579        1.431   6.74
tt      250    15.99   0.576        1.795   10.52
ss      100    7.31    0.743        0.805   4.27
ss      150    9.30    0.623        1.039   6.09
ss      250    11.94   0.545        1.345   9.56
ff      100    12.99   0.625        1.450   5.36
ff      150    15.72   0.631        1.754   7.58
ff      250    19.36   0.679        2.148   11.68
======  =====  ======  ===========  ======  =======

Passive spread
~~~~~~~~~~~~~~

Rs, Cs and the load resistors are ideal elements that scale with res_scale and cap_scale,
so every frequency of a candidate scales as 1/(res_scale cap_scale) from its ss value: by
1.32 at tt and by 1.83 at ff. A stage's fp1/fz is held at every corner and G_s follows that
corner's A_peak. Note that in the circuit fp1/fz is 1 + gm Rs/2, which grows with gm, so at
tt and ff the circuit's G_s will be lower and its boost higher than the study assumes.

Noise
~~~~~

Each stage's loads add kT/C on each side, raised by the pair's own noise in the ratio
1 + gamma A_peak, with C = 80 fF on each output (the capacitance that puts the 10 GHz pole
on the 200 ohm load of 0.12 V at 0.6 mA) and gamma = 1, at the corner's temperature. That
noise has the load pole's spectrum and passes through the later stages' ``|H_s|^2``. The sum at
the output is referred to the pad by G and added to the samplers' 1 mV, so the noise at the
pad is sqrt(n_ctle^2 + (1 mV/G)^2). For one stage at ss with G = 0.6 the loads give
0.92 mV and the total is 1.91 mV.

Pulses, offsets and what is left out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Voltages stay referred to the pad, as the model will refer them once G is measured on
transistors. The read pulses (victim and both aggressors) are multiplied by H/G, the
samplers' offsets are divided by G, and the sampler noise is replaced by the pad noise
above. Left out: the equaliser's own offset (common to both samplers and trained out by the
per-bit VREF), the samplers' kick left after their isolation, compression, and the change of
the pulses when the samplers' 33 fF leave the pad.

The plan's point
~~~~~~~~~~~~~~~~

The architecture quotes two stages with G 0.85, one zero at 1.2 GHz, poles at 3 and 10 GHz
and 1.5 mV at the pad. That is one lumped transfer, and the study runs it as written
(``plan 2x lumped``). At tt and ff its frequencies take the passive spread, its G scales as
the square of A_peak, and its noise stays 1.5 mV.

Running the study
-----------------

For each candidate, ``logicbench.bringup`` trains the two judged strobe parts (3 sigma of
the draws to each side) with logic seed 1, and the margins are those of the worse part at
its own trained point. A bring-up that fails its own checks is reported as failed. The
trained reach is the largest trace loss at which both parts, trained again at that loss,
keep positive margins, by bisection from 5 to 16 dB in seven steps after both ends
(``dqslice/training.py``). A loss at which a bring-up fails counts as a failure. You run
the study as follows. It takes about 25 minutes with the two parts' bring-ups side by
side::

    python3 -m dqslice.ctle_study --json rows.json \
        --reach "none,1x z1.5 r2.5,plan 2x lumped,2x z1.5 r1.35,2x z1.2 r1.35,2x z1.5 r1.45"

Results
-------

Run of f8a178c, model. Margins are the worse judged part's, in mV at the pad and in UI. The
margin rows (20 mV and 0.15 UI) are judged at ss, and the reach row (9 dB) at every corner.
The trained reach was searched for the flat receiver, the plan's point, three two-stage
candidates and the one-stage candidate whose worse margin at ss, as a share of its row, is
the largest. Two earlier runs of the study (0ec0b7a and 0eeb5b1, which lack only the gate
capacitance print) gave every figure of the table identically.

======  ================  ====  =====  =====  ============  ==============  ===========  =============
corner  candidate         G     boost  noise  PDA eye       trained         best point   trained reach
                                (dB)   (mV)   (mV, UI)      (mV, UI)        (mV, UI)     (dB)
======  ================  ====  =====  =====  ============  ==============  ===========  =============
tt      none              1.00  0.00   1.00   54.9, 0.588   6.2, 0.053      12.6, 0.111  7.75
tt      1x z1.2 r2        0.90  4.16   1.26   142.5, 0.768  27.3, 0.098     52.8, 0.217
tt      1x z1.2 r2.5      0.72  5.24   1.58                 bring-up fails
tt      1x z1.5 r2        0.90  3.62   1.26   123.5, 0.743  26.0, 0.099     44.4, 0.207
tt      1x z1.5 r2.5      0.72  4.50   1.58                 bring-up fails               0.00
tt      plan 2x lumped    1.51  5.24   1.50                 bring-up fails               5.09
tt      2x z1.2 r1.35     1.77  3.53   0.74   137.5, 0.756  44.3, 0.169     56.4, 0.254  11.45
tt      2x z1.2 r1.45     1.53  4.48   0.85   152.3, 0.755  39.3, 0.149     63.2, 0.200
tt      2x z1.5 r1.35     1.77  3.15   0.73   121.8, 0.737  41.1, 0.175     48.5, 0.248  10.93
tt      2x z1.5 r1.45     1.53  3.99   0.84   140.0, 0.756  35.8, 0.144     56.1, 0.225  11.36
tt      2x z1.2 r1.6/1.3  1.55  4.38   0.84   151.8, 0.756  39.3, 0.150     62.9, 0.215
tt      2x z1.2 r1.7/1.2  1.58  4.19   0.83   150.4, 0.756  39.3, 0.153     61.6, 0.223
ss      none              1.00  0.00   1.00   52.1, 0.588   4.8, 0.062      11.6, 0.106  7.75
ss      1x z1.2 r2        0.67  4.41   1.70   148.3, 0.765  34.9, 0.167     50.9, 0.220
ss      1x z1.2 r2.5      0.54  5.75   2.12   148.9, 0.763  29.4, 0.162     46.8, 0.129
ss      1x z1.5 r2        0.67  4.01   1.70   136.8, 0.763  31.1, 0.154     45.4, 0.228
ss      1x z1.5 r2.5      0.54  5.15   2.12   144.2, 0.765  28.7, 0.172     44.2, 0.117  11.02
ss      plan 2x lumped    0.85  5.75   1.50   148.9, 0.763  38.6, 0.186     55.8, 0.143  12.82
ss      2x z1.2 r1.35     0.99  3.35   1.26   133.4, 0.751  38.5, 0.161     50.1, 0.220  11.19
ss      2x z1.2 r1.45     0.86  4.41   1.44   150.9, 0.741  36.2, 0.153     54.9, 0.207
ss      2x z1.5 r1.35     0.99  3.09   1.25   125.7, 0.747  36.8, 0.171     46.5, 0.227  10.67
ss      2x z1.5 r1.45     0.86  4.06   1.44   143.5, 0.746  35.1, 0.161     51.3, 0.218  11.45
ss      2x z1.2 r1.6/1.3  0.87  4.31   1.43   149.9, 0.743  36.4, 0.155     54.3, 0.220
ss      2x z1.2 r1.7/1.2  0.89  4.12   1.41   147.5, 0.746  36.9, 0.160     53.3, 0.234
ff      none              1.00  0.00   1.00   58.1, 0.588   9.7, 0.073      13.8, 0.115  7.92
ff      1x z1.2 r2        1.07  3.52   1.06   123.2, 0.737  43.0, 0.219     46.7, 0.215
ff      1x z1.2 r2.5      0.86  4.29   1.32   138.7, 0.752  41.8, 0.205     49.4, 0.126
ff      1x z1.5 r2        1.07  2.89   1.06   105.9, 0.714  34.0, 0.203     37.9, 0.214
ff      1x z1.5 r2.5      0.86  3.47   1.32   114.9, 0.727  33.2, 0.200     39.0, 0.133  10.24
ff      plan 2x lumped    2.17  4.29   1.50   138.7, 0.752  45.2, 0.207     53.3, 0.136  11.36
ff      2x z1.2 r1.35     2.53  3.29   0.54   125.3, 0.736  48.2, 0.218     51.6, 0.239  11.27
ff      2x z1.2 r1.45     2.19  4.07   0.62   142.1, 0.755  48.4, 0.211     59.1, 0.208
ff      2x z1.5 r1.35     2.53  2.77   0.54   109.3, 0.711  38.4, 0.203     43.8, 0.226  10.67
ff      2x z1.5 r1.45     2.19  3.42   0.62   121.3, 0.728  44.9, 0.217     49.5, 0.203  11.19
ff      2x z1.2 r1.6/1.3  2.22  3.97   0.62   139.5, 0.752  49.3, 0.213     58.5, 0.219
ff      2x z1.2 r1.7/1.2  2.26  3.79   0.61   134.7, 0.747  49.1, 0.210     56.3, 0.220
======  ================  ====  =====  =====  ============  ==============  ===========  =============

What the table shows
--------------------

The flat receiver keeps 4.8 mV and 0.062 UI at ss, as the previous study of this file found.
Every equalised candidate meets both margin rows at ss in the model, and the time margin is
the tight one.

One stage at ss has G 0.54 to 0.67 and 1.70 to 2.12 mV of noise at the pad, and keeps 28.7
to 34.9 mV and 0.154 to 0.172 UI. The architecture quotes 28.5 to 30.6 mV and 0.152 to
0.163 UI for one stage, which agrees in kind.

The plan's lumped point keeps 38.6 mV and 0.186 UI at ss, where the architecture quotes
39.1 mV and 0.192 UI on the same file. Two realisable stages cannot have that transfer at
G of 0.8 or more. The product of their fp1/fz is at most A_peak^2/G, which is 2.13 at
G 0.85 at ss, so with zeros at 1.2 to 1.5 GHz they give 3.1 to 4.4 dB at 4 GHz where the
lumped point gives 5.75 dB. At G 0.86 to 0.99 and 1.25 to 1.44 mV they keep 35.1 to 38.5 mV
and 0.153 to 0.171 UI at ss. Against one stage, two stages gain voltage margin (35.1 to
38.5 mV against 28.7 to 34.9 mV) and a lower noise, but no time margin: the trained time
margins of both kinds lie within 0.153 to 0.172 UI, and their spread is of the size of the
training's scatter over seeds that V11 reports (0.145 to 0.152 UI at G 0.6 over four
seeds). Among the two-stage
candidates the extra boost of fp1/fz = 1.45 over 1.35 buys reach and costs voltage margin.

Every searched candidate reaches beyond the reach row's 9 dB and the stretch row's 10 dB at
ss and ff. At tt the same holds for the three two-stage candidates. At tt, which the margin
rows do not judge, the two-stage candidates keep 0.144 to 0.175 UI and the one-stage
candidates that come up 0.098 to 0.099 UI.

Best point and trained point
----------------------------

The best point still misjudges the equalised eye (U4), in both directions. At ss the
candidates of 5 dB and more (``1x`` at r2.5 and the plan's point) keep 0.117 to 0.143 UI at
the best point and 0.162 to 0.186 UI where the logic trains, because the best point takes
the widest vertical opening on the eye's flank. For the two-stage candidates the trained
point lies 0.05 to 0.07 UI below the best point at ss, and the worse part is the -3 sigma
part. Both parts are trained about 10 delay codes later than with one stage. Why the logic
centres these parts short of the best time margin was not examined.

Bring-ups at tt
---------------

The bring-ups at tt still fail for the three candidates with fp1/fz of 2.5 (``1x z1.2
r2.5``, ``1x z1.5 r2.5`` and the plan's point, 4.5 to 5.2 dB at tt), each for the +3 sigma
part. The bring-up's own check reports that the trained delay (code 29) lies in a passing
run of 58 to 60 codes where the longest is 66 to 67. At the trained VREFs both passing runs
of the delay range are cut by an end of it (codes 0 to 59 and 189 to 255 for the plan's
point), no run is bounded, and the logic takes the shorter run at code 0. So the cut run of
V4 is still behind these failures, in the case where no bounded run exists. The same check
ends the plan's reach at tt at 5.09 dB (it fails from 5.17 to 10.5 dB), and ``1x z1.5
r2.5`` fails already at 5 dB, so its reach at tt is 0. Near the reach edge a few bring-ups at tt and ss fail the VREF centring check (a
trained VREF 3.5 to 5.5 codes from the middle of its run). For ``2x z1.5 r1.45`` at tt such
a failure at 11.45 dB sets the reach, where the margins at 11.36 dB were 2.8 mV and
0.031 UI. Every two-stage candidate brings both parts up at the nominal loss at every
corner.

Choice for the circuit
----------------------

The study points at two stages with the same zero and the boost split evenly, since the
uneven splits gained nothing at ss. The one chosen as the default is ``2x z1.5 r1.45``. It
has G 0.86 at ss (at least 0.8), 4.06 dB at 4 GHz (in the 4 to 6 dB window) and 1.44 mV at
the pad (under 1.6 mV), and it keeps 35.1 mV and 0.161 UI at ss and a trained reach of
11.36, 11.45 and 11.19 dB at tt, ss and ff.

======  ======  ======  =======  =======  ======  ======
corner  stage   G_s     fz       fp1      fp2     G
                        (GHz)    (GHz)    (GHz)
======  ======  ======  =======  =======  ======  ======
ss      each    0.927   1.50     2.17     10.0    0.860
tt      each    1.238   1.98     2.87     13.2    1.533
======  ======  ======  =======  =======  ======  ======

At 0.6 mA a side with gm/Id 11.9 at ss, fp1/fz = 1.45 needs gm Rs/2 = 0.45, about 126 ohm
for Rs and 0.84 pF for Cs at ss, and the 10 GHz load pole needs 80 fF or less on 200 ohm.
A lower boost code, ``2x z1.2 r1.35`` (G 0.99, 3.35 dB), keeps more voltage margin at ss
(38.5 mV and 0.161 UI) and reaches 11.45, 11.19 and 11.27 dB, so it is a natural second
code of boost[1:0]. These are the figures of an ideal transfer with the stated noise. The
circuit's own pulses, gain, noise, offset, kick and compression decide.
