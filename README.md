# x8 DQ data slice

This is the controller side of one LPDDR5-style byte at 8 Gb/s per pin, for the memory
controller of a mobile application processor. It is a pre-layout design on the ASAP7
predictive FinFET models, with a 0.7 V core supply and a 0.5 V VDDQ. One DQ lane and the
read strobe are built as transistors and simulated in ngspice through pads and channel.
The other seven bits of the byte exist only in the link model, which is fitted to the
transistors at each corner.

Signalling is LVSTL. The driver has NMOS pull-ups to VDDQ and NMOS pull-downs, and the far
end is terminated to VSS, so a one sits near VDDQ/2 and a zero near 0 V. The driver is
built from six 240 ohm legs of each kind, with 7-bit codes that ZQ calibration finds
against an external 240 ohm reference through a replica leg and a clocked comparator. Its
pull-down legs are also the DQ pad's 40 ohm on-die termination in a read, and the strobe
pads each carry a termination of six pull-down legs. The read strobe is a 4 GHz
differential pair, edge-aligned with the data. The controller delays it by a coarse buffer
chain and a switched-load fine line, trims its duty cycle with a corrector that read
training sets, and samples DQ with two PMOS-input StrongARM samplers, one on each strobe
edge, against a per-bit read VREF.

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
CI on this machine (commit d5c0c2b, `signoff run signoff/lane.toml` in a fresh clone), whose
benches are `blocks` and `lane` at tt, ss and ff and `logic` once. In that rehearsal the
blocks bench ran past its 60-minute limit at tt and ff, so the block figures below are the
ones that the lane bench printed, from the same code before its transient. The limit is
now 90 minutes and the lane bench's 150, and a whole CI run of the commit with those limits
has not been made yet.

The codes are the logic's. At each corner the blocks bench runs the ZQ replica sweep, the
logic's ZQ loop on the model for the driver and termination codes, the strobe, sampler and
pulse runs at those codes, builds the model, and then runs the logic's whole bring-up on
it for the per-bit VREF codes and the byte's strobe delay code.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| PRBS7 errors, write and read, word to word | 0 | 0 | 0 | 0 | schematic, lane |
| bits compared | 256 | 256 | 256 | at least 254 | schematic, lane |
| read eye height at the receiver pad | 69.8 mV | 66.3 mV | 75.6 mV | at least 70 mV at ss | schematic, lane |
| read eye width at the receiver pad | 0.68 UI | 0.69 UI | 0.68 UI | at least 0.5 UI at ss | schematic, lane |
| model eye on the lane's pattern, and its error | 73.3 mV, 5.0 % | 69.6 mV, 5.0 % | 77.5 mV, 2.5 % | within 20 % | model against schematic |
| trained sampling instant in the read bits, first and settled | 0.41, 0.39 UI | 0.42, 0.40 UI | 0.41, 0.40 UI | | schematic, lane |
| write: errors, voltage margin, early and late margin at the fixed point | 0, 24.5 mV, 0.19 / 0.35 UI | 0, 25.1 mV, 0.34 / 0.30 UI | 0, 10.7 mV, 0.30 / 0.35 UI | | schematic, lane |
| energy per bit, write and read | 0.447 pJ | 0.400 pJ | 0.529 pJ | at most 1.0 pJ at tt | schematic, lane |
| CPU time per simulated bit | 7.6 s | 6.3 s | 10.0 s | | lane |

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| pull-up / pull-down / DQ termination (driver) at 0.25 V | 40.1 / 40.2 / 40.2 ohm | 40.0 / 39.8 / 39.8 ohm | 41.3 / 40.7 / 40.7 ohm | 36 to 44 ohm | schematic, lane bench's blocks |
| strobe pad termination at 0.25 V | 40.2 ohm | 39.8 ohm | 40.7 ohm | 36 to 44 ohm | schematic, lane bench's blocks |
| pull-up / pull-down code (distance to the top) | 48 / 57 (79 / 70) | 110 / 100 (17 / 27) | 26 / 36 (101 / 91) | 0 to 127 | logic on the model |
| ZQ comparator offset, mean + 3 sigma, seeds 1 to 16 | 1.16 mV | 1.11 mV | 1.14 mV | 1.5 mV (plan) | schematic, lane bench's blocks |
| strobe delay step, all 256 codes | 1.37 ps | 1.84 ps | 1.15 ps | at most 6 ps | schematic, lane bench's blocks |
| strobe delay range | 299 ps (2.39 UI) | 416 ps (3.32 UI) | 228 ps (1.82 UI) | at least 1.25 UI | schematic, lane bench's blocks |
| strobe duty-cycle error, worst nominal code, seeds 1 to 16, trim at 0 | -11.9 ps | -16.7 ps | -8.9 ps | 1.5 ps (plan) | schematic, lane bench's blocks |
| duty trim step, and range each way | 0.68 ps, 16.1 ps | 0.77 ps, 20.8 ps | 0.56 ps, 12.8 ps | | schematic, lane bench's blocks |
| worst seed's odd timing less the nominal, trim at 0 | -8.1 ps | -13.3 ps | -5.5 ps | | schematic, lane bench's blocks |
| worst seed on transistors at the delay and trim trained for it on the model | +8.0 ps | +4.5 ps | +1.9 ps | 1.5 ps (plan) | schematic at the logic's codes |
| strobe drift after the four preamble cycles | 1.6 ps | 2.0 ps | 1.7 ps | | schematic, lane bench's blocks |
| sampler offset, even less odd, mean + 3 sigma | 13.7 mV | 12.9 mV | 14.2 mV | 8.5 mV (plan) | schematic, lane bench's blocks |
| sampler aperture after the clock crossing | 19.3 ps | 25.7 ps | 16.2 ps | | schematic, lane bench's blocks |
| largest VREF step over 128 codes | 1.18 mV | 1.12 mV | 1.24 mV | 1.25 mV (plan) | schematic, lane bench's blocks |
| trained VREF codes, bits 0 to 7 | 56 53 55 56 58 56 54 55 | 54 52 56 57 55 56 53 55 | 56 53 57 57 59 57 55 55 | | logic on the model |
| trained strobe delay code and duty trim, nominal part | 30, +8 | 110, +2 | 111, +7 | | logic on the model |
| trained strobe delay code and duty trim, worst duty part | 31, +20 | 110, +21 | 111, +19 | | logic on the model |
| peak-distortion eye, with crosstalk | 55.2 mV, 0.59 UI | 52.4 mV, 0.59 UI | 58.4 mV, 0.59 UI | | model |
| voltage margin of the worst duty part at its trained point, 1e-12 | 8.2 mV | 5.4 mV | 9.2 mV | at least 20 mV at ss | model |
| time margin of the worst duty part at its trained point, 1e-12 | 0.070 UI | 0.061 UI | 0.069 UI | at least 0.15 UI at ss | model |
| margins of the worst duty part at the contour's best point | 11.9 mV, 0.098 UI | 10.6 mV, 0.094 UI | 13.1 mV, 0.100 UI | | model |
| margins with no receiver mismatch, at the best point | 19.6 mV, 0.149 UI | 17.8 mV, 0.146 UI | 21.1 mV, 0.152 UI | | model |
| reach, trace loss at 4 GHz with positive margin | 8.4 dB | 8.3 dB | 8.4 dB | at least 9 dB | model |
| training time of the worst duty part, ZQ and read training of the byte | 37.7 us | 46.2 us | 46.2 us | at most 100 us | logic on the model |

The margins are taken by peak-distortion analysis of the transistor pulse responses, with
the trace's tail carried on to 20 ns, the far-end crosstalk of both neighbours, 1.5 ps rms
random and 5 ps deterministic jitter, 1 mV rms sampler noise, half the samplers' offset
difference, the strobe drift, half a VREF and a delay step, and the duty-cycle error that
the trim leaves. They are estimates at 1e-12 and assume that noise and jitter, as
`doc/model.rst` sets out. They judge the part with the worst odd timing of the strobe
mismatch seeds, trained by the logic on the model with the duty-cycle corrector. The
corrector took the trained margin at ss from -1.0 mV and -0.012 UI to 5.4 mV and 0.061 UI,
and reach from 7.7 to 8.3 dB. Even with no receiver mismatch at all, the pulses leave
17.8 mV and 0.146 UI at ss, below the margin row, because the peak-distortion eye is about
52 mV against the plan's 75 mV. `doc/margins.rst` keeps that analysis and the three
attempts made on each of these rows. The margin, reach and eye rows stand in
`signoff/pending`.

The transistor check of the trim is not yet a true one. The model gives the worst part its
seed's odd timing at the worst nominal code at every delay code, but on transistors that
seed's error changes with the code. At the delay and trim trained for it on the model, the
seed is left at +8.0, +4.5 and +1.9 ps at tt, ss and ff (`doc/failures/strobe-duty-mismatch.rst`).

The lane is error-free at every corner. The DQ driver's pull-down legs now terminate the
read, which takes about 57 fF off the pad. The read eye at ss went from 66.0 to 66.3 mV,
still against 70 mV, and at ff from 72.7 to 75.6 mV. The model puts even an IP with no
pad capacitance below the row (`doc/margins.rst`). The duty-cycle corrector adds to the
strobe path's energy, and the energy at tt is 0.447 pJ a bit.

![Eyes at tt](doc/plots/lane_eyes_tt.png)

![Eyes at ss](doc/plots/lane_eyes_ss.png)

The logic bench runs twenty-one cases on the committed model files of the three corners
(`dqslice/data/`, written by `make model-data`): normal bring-up at tt, ss and ff,
missing ZQ resistor, ZQ stop and a pause that never ends, eye off centre in VREF, no eye,
the eye at eight strobe phases across a UI at each corner, comparator noise on the
comparison level, a ZQ update between bursts, mission loopback, a read word slip of 3, 9
and 14 bits at tt, ss and ff, parts with the measured strobe duty-cycle spread at tt, ss
and ff, whose trim must leave them within a trim step and a delay step over the ratio,
and the Icarus reset test. All pass except `duty_tt`, which is a listed miss: at tt the
eye begins below delay code 0 at slip 0, so the lone-zero runs that set the trim are cut
by code 0 and the nominal part keeps +2.08 ps of duty error against a limit of 1.10 ps
(`signoff/pending`).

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
`python3 -m dqslice.lane --codes PU,PD,VREF,DELAY,TRIM` skips the blocks bench while you work.

A blocks bench takes about 60 minutes of wall time with the rest of CI beside it (about
62 CPU minutes at ss, three runs side by side), most of it the strobe sweep of all 256
codes, the duty trim sweep of 63 codes, seventeen strobe mismatch runs and the sampler's
sixteen seeds. A lane run adds about 27 to 43 minutes of one core. The rehearsal of CI at
b3bd010 took 94 minutes of wall time on this 8-core machine. The rehearsal at d5c0c2b
reached its fault run after about 110 minutes, with the blocks bench timed out at tt and ff
(see Results), so CI is now over 110 minutes, near CI's 120 and far over its 30-minute aim.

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
