# x8 DQ data slice

This is the controller side of one LPDDR5-style byte at 8 Gb/s per pin, for the memory
controller of a mobile application processor. It is a pre-layout design on the ASAP7
predictive FinFET models, with a 0.7 V core supply and a 0.5 V VDDQ. One DQ lane and the
read strobe are built as transistors and simulated in ngspice through pads and channel.
The other seven bits of the byte exist only in the link model, which is fitted to the
transistors at each corner.

Signalling is LVSTL. The driver has NMOS pull-ups to VDDQ and NMOS pull-downs, and the far
end is terminated to VSS, so a one sits near VDDQ/2 and a zero near 0 V. The driver and the
40 ohm on-die termination are built from six 240 ohm legs each, with 7-bit codes that ZQ
calibration finds against an external 240 ohm reference through a replica leg and a
clocked comparator. The read strobe is a 4 GHz
differential pair, edge-aligned with the data. The controller delays it by a coarse buffer
chain and a switched-load fine line, and samples DQ with two PMOS-input StrongARM
samplers, one on each strobe edge, against a per-bit read VREF.

```
 word logic 500 MHz            transistor lane (VDD 0.7 V, VDDQ 0.5 V)                 bench (nominal at every corner)
 PRBS7 gen -> gearbox 16:4 -> ser4 (2 GHz qclk0..3 via qclk_buf) -> lvstl_drv --+-- pad -> channel (RLGC, 2 aggressors) -> bench DRAM
                                                                                |               40 ohm drv / 40 ohm term / 200 fF
 PRBS7 chk <- gearbox 4:16 <- retimer <- sampler x2 <---------------------------+ (driver terminates)      |
                                  ^        ^ vref_dac                           |                          |
                 rd_en -----------+--------+-- dqs_buf <- dcc <- dly_fine <- dly_coarse <- dqs_rx <- RDQS_t/c pads (odt each) <- 2 channel copies
```

## Results

Every figure below names where it comes from: the schematic (transistor-level ngspice runs
of the blocks with junction estimates and wire loads, no extracted layout) or the model
(the link model fitted to those runs at the same corner). They come from one rehearsal of
CI on this machine (commit b3bd010, `signoff run signoff/lane.toml` in a fresh clone), whose
benches are `blocks` and `lane` at tt, ss and ff and `logic` once.

The codes are the logic's. At each corner the blocks bench runs the ZQ replica sweep, the
logic's ZQ loop on the model for the driver and termination codes, the strobe, sampler and
pulse runs at those codes, builds the model, and then runs the logic's whole bring-up on
it for the per-bit VREF codes and the byte's strobe delay code.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| PRBS7 errors, write and read, word to word | 0 | 0 | 0 | 0 | schematic, lane |
| bits compared | 256 | 256 | 256 | at least 254 | schematic, lane |
| read eye height at the receiver pad | 69.1 mV | 66.0 mV | 72.7 mV | at least 70 mV at ss | schematic, lane |
| read eye width at the receiver pad | 0.68 UI | 0.68 UI | 0.68 UI | at least 0.5 UI at ss | schematic, lane |
| model eye on the lane's pattern, and its error | 72.7 mV, 5.2 % | 69.1 mV, 4.6 % | 76.8 mV, 5.6 % | within 20 % | model against schematic |
| trained sampling instant in the read bits, first and settled | 0.40, 0.39 UI | 0.41, 0.38 UI | 0.42, 0.40 UI | | schematic, lane |
| write: errors, voltage margin, early and late margin at the fixed point | 0, 24.4 mV, 0.18 / 0.35 UI | 0, 24.6 mV, 0.34 / 0.30 UI | 0, 10.2 mV, 0.28 / 0.35 UI | | schematic, lane |
| energy per bit, write and read | 0.438 pJ | 0.388 pJ | 0.515 pJ | at most 1.0 pJ at tt | schematic, lane |
| CPU time per simulated bit | 8.2 s | 6.4 s | 9.4 s | | lane |

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| pull-up / pull-down / termination at 0.25 V | 40.1 / 40.2 / 40.2 ohm | 40.0 / 39.8 / 39.8 ohm | 41.3 / 40.7 / 40.7 ohm | 36 to 44 ohm | schematic, blocks |
| pull-up / pull-down code (distance to the top) | 48 / 57 (79 / 70) | 110 / 100 (17 / 27) | 26 / 36 (101 / 91) | 0 to 127 | logic on the model |
| ZQ comparator offset, mean + 3 sigma, seeds 1 to 16 | 1.16 mV | 1.11 mV | 1.14 mV | 1.5 mV (plan) | schematic, blocks |
| strobe delay step, all 256 codes | 1.37 ps | 1.83 ps | 1.09 ps | at most 6 ps | schematic, blocks |
| strobe delay range | 299 ps (2.39 UI) | 416 ps (3.32 UI) | 228 ps (1.82 UI) | at least 1.25 UI | schematic, blocks |
| strobe duty-cycle error, worst nominal code, seeds 1 to 16 | -10.1 ps | +14.8 ps | -7.9 ps | 1.5 ps (plan) | schematic, blocks |
| strobe drift after the four preamble cycles | 1.7 ps | 2.0 ps | 1.5 ps | | schematic, blocks |
| sampler offset, even less odd, mean + 3 sigma | 12.8 mV | 12.5 mV | 13.4 mV | 8.5 mV (plan) | schematic, blocks |
| sampler aperture after the clock crossing | 18.3 ps | 24.8 ps | 13.7 ps | | schematic, blocks |
| largest VREF step over 128 codes | 1.18 mV | 1.12 mV | 1.24 mV | 1.25 mV (plan) | schematic, blocks |
| trained VREF codes, bits 0 to 7 | 54 53 55 56 55 56 54 55 | 54 52 55 58 55 55 54 55 | 55 53 55 56 55 56 53 55 | | logic on the model |
| trained strobe delay code | 69 | 147 | 155 | | logic on the model |
| peak-distortion eye, with crosstalk | 54.4 mV, 0.58 UI | 51.7 mV, 0.58 UI | 57.6 mV, 0.58 UI | | model |
| voltage margin at the trained point, 1e-12 | 4.5 mV | -1.0 mV | 6.2 mV | at least 20 mV at ss | model |
| time margin at the trained point, 1e-12 | 0.019 UI | -0.012 UI | 0.041 UI | at least 0.15 UI at ss | model |
| margins with no receiver mismatch, at the best point | 18.9 mV, 0.144 UI | 17.3 mV, 0.145 UI | 20.4 mV, 0.146 UI | | model |
| reach, trace loss at 4 GHz with positive margin | 8.0 dB | 7.7 dB | 8.2 dB | at least 9 dB | model |
| training time, ZQ and read training of the byte | 27.1 us | 27.1 us | 27.1 us | at most 100 us | logic on the model |

The margins are taken by peak-distortion analysis of the transistor pulse responses, with
the trace's tail carried on to 20 ns, the far-end crosstalk of both neighbours, 1.5 ps rms
random and 5 ps deterministic jitter, 1 mV rms sampler noise, half the samplers' offset
difference, the duty-cycle error, the strobe drift and half a VREF and a delay step. They
are estimates at 1e-12 and assume that noise and jitter, as `doc/model.rst` sets out. The
contour is open at tt and ff and just closed at ss. Even with no receiver mismatch at all,
the pulses leave 17.3 mV and 0.145 UI at ss, below the margin row, because the
peak-distortion eye is about 52 mV against the plan's 75 mV. Reach needs only a positive
margin, and without receiver mismatch it would be 9.1 to 9.3 dB. `doc/margins.rst` keeps
that analysis and the two attempts made on these rows so far. The margin, reach and eye
rows stand in `signoff/pending`.

The lane is error-free at every corner. The read errors of the earlier run at ss came from
the strobe preamble: the trained delay there is about 4.6 UI with the sampler's aperture,
so with two toggling preamble cycles the delayed strobe's first edge already sampled bit
0 and the retimer lost the first nibble. Four toggling cycles give the retimer two edges
of its own before bit 0 at the longest delay, and `rd_en` now falls after the delayed
postamble (`doc/failures/lane-read-gate-delay.rst`). The read eye at ss is 66.0 mV
against 70 mV. It depends only on the termination and the IP's pad capacitance, and the
model puts even an IP with no capacitance below the row (`doc/margins.rst`). The energy
rose from 0.396 to 0.438 pJ at tt with the longer preamble and gate and the stronger VREF
string.

![Eyes at tt](doc/plots/lane_eyes_tt.png)

![Eyes at ss](doc/plots/lane_eyes_ss.png)

The logic bench runs eighteen cases on the committed model files of the three corners
(`dqslice/data/`, written by `make model-data`): normal bring-up at tt, ss and ff,
missing ZQ resistor, ZQ stop and a pause that never ends, eye off centre in VREF, no eye,
the eye at eight strobe phases across a UI at each corner, comparator noise on the
comparison level, a ZQ update between bursts, mission loopback, a read word slip of 3, 9
and 14 bits at tt, ss and ff, and the Icarus reset test. All pass except `phases_ss`,
which is a listed miss: at ss the delay range holds two eyes one UI apart, and when
training is repeated at phase 0 the logic centres the shorter one, one code outside the
case's tolerance (`signoff/pending`).

The channel is the project's own model of a 40 ohm trace with 7.0 dB of loss at 4 GHz,
200 fF at each end and two neighbours coupled along the whole trace (`doc/channel.rst`).
No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

Not built yet: the lane with every wire load doubled, the logic's OpenROAD flow, and three
of the four planted faults. Every such part, and every figure that is missed, is listed in
`signoff/pending` with its reason. The crossed corners (slow and cold, fast and hot at low
supply, passives against transistors) were run outside CI, see `doc/crossed_corners.rst`.

## The lane run

One lane run at a corner first runs the blocks bench for its codes, then simulates one
transient of about 40.7 ns with every block of the data path as transistors, and the ZQ
replica and comparator at the codes in use:

1. A write burst of 8 words (128 bits of PRBS7) from the logic's generator and gearbox,
   through the serialiser, driver, pad and channel into the bench DRAM's 40 ohm
   termination. The DRAM decides each bit at a fixed VREF of VDDQ/4 and at the write
   latency of the corner's pulse run plus half a UI, never at a point found from the
   data, and the lane prints the margins to that point.
2. A turnaround with the driver off and the terminations on.
3. A static strobe preamble (RDQS_t low, RDQS_c high) for 1 ns, during which `rd_en`
   rises, then four toggling preamble cycles, which let the strobe path settle and give
   the retimer two edges of its own before bit 0 at the longest strobe delay.
4. A read burst of the same 128 bits from the bench DRAM with the strobe, four postamble
   cycles, and `rd_en` falling 1 ns after the last of them, which covers the longest
   strobe delay at ss. The DRAM holds its static postamble until after that.

The retimer's nibbles are taken at each rising edge of `rclk` and go through the logic's
read gearbox and checker, word for word. The read eye is the 128-bit waveform at the
receiver pad folded on the UI. The lane also prints where `clk_e` plus the sampler's
aperture falls in the read bits, first and settled, and the model's eye on the same
pattern and aggressor phases against the pad eye. The energy counts every supply of the
IP and the energy dissipated in its three terminations, over both bursts, and is divided
by 256 bits. The strobe path is charged in full to the one lane, and the ZQ blocks are
left out.

## Using it

You need the machine's ngspice 45, Icarus Verilog, Yosys, the ASAP7 models under
`$PDK_ROOT`, and the `signoff` command, which the project needs for its sign-off. Two
commands set up everything else and run the work:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, runs the blocks bench and the transistor lane at the typical corner and prints their figures (add `CORNER=ss` or `CORNER=ff` for another corner, `WORDS=2` for a short lane) |
| `make test` | installs the Python packages and runs the tests |

Other targets: `make blocks` runs the blocks bench alone, `make logic` the logic bench,
`make model-data` writes the per-corner model files for the logic bench, `make
lane-corners` runs the lane at all three corners one after another, and `make divider`
runs a short lane twice with the retimer's divider forced into each state through `.ic`.
`python3 -m dqslice.lane --codes PU,PD,VREF,DELAY` skips the blocks bench while you work.

A blocks bench takes about 50 minutes of wall time on a loaded machine (about 51 to 57 CPU
minutes, three runs side by side), most of it the strobe sweep of all 256 codes with its
seventeen mismatch runs and the sampler's sixteen seeds. A lane run adds about 35 to 45
minutes of one core. The rehearsal of CI at b3bd010 took 94 minutes of wall time on this 8-core machine
(tests 1 minute, `signoff run` 89 minutes with the three corners side by side), inside
CI's 120 minutes and far over its 30-minute aim.

`make signoff` runs `signoff run signoff/lane.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints after the sign-off.

The Python packages are numpy, scipy, scikit-rf, cocotb, pytest and matplotlib, pinned in
`requirements.txt`. A block testbench runs at one corner with
`python3 -m dqslice.runbench benches/NAME.sp --corner tt`, or at a crossed corner with
`--crossing NAME`.

## Contents

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, with ports in `doc/blocks.rst` |
| `benches/` | plain ngspice testbenches of the blocks |
| `logic/` | SystemVerilog of the data path and the control, described in `doc/logic.rst` |
| `dqslice/` | lane and blocks scripts, channel generator, block characterisation, link model, logic bench, measurements and plots |
| `dqslice/data/` | the per-corner model files of the logic bench, generated by `make model-data` (each names its command in `generated_by`) |
| `tests/` | the tests, the cocotb cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block conventions, channel, model, logic, margins and attempts, design review table, crossed corners, notes on design failures, plots |
