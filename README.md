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
edge. The samplers sit behind a read equaliser, two source-degenerated PMOS pairs in
cascade (a CTLE with a 2-bit boost code), which compares the pad with a per-bit read VREF.

```
 word logic 500 MHz            transistor lane (VDD 0.7 V, VDDQ 0.5 V)                 bench (nominal at every corner)
 PRBS7 gen -> gearbox 16:4 -> ser4 (2 GHz qclk0..3 via qclk_buf) -> lvstl_drv --+-- pad -> channel (RLGC, 2 aggressors) -> bench DRAM
                                                                                |               40 ohm drv / 40 ohm term / 200 fF
 PRBS7 chk <- gearbox 4:16 <- retimer <- sampler x2 <- rx_ctle <---------------+ (driver terminates)      |
                                  ^        ^            ^ vref_dac              |                          |
                 rd_en -----------+--------+-- dqs_buf <- dcc <- dly_fine <- dly_coarse <- dqs_rx <- RDQS_t/c pads (odt each) <- 2 channel copies
```

## Results

Every figure below names where it comes from: the schematic (transistor-level ngspice runs
of the blocks with junction estimates and wire loads, no extracted layout) or the model
(the link model fitted to those runs at the same corner), or the layout (the logic's
routed block, timed with extracted parasitics). They come from one run of CI on this
machine, of commit faa3201 (`bash .ci/run` in a fresh clone beside the shared folder, with
an empty HOME), whose benches are `blocks` and `lane` at tt, ss and ff, `equaliser` at ss
and `logic` and `flow` once, unless a row names another run. The equaliser's table and the
rows of blocks whose circuits and codes are unchanged are from the CI run of 4167624, whose
figures the run of faa3201 repeats.

The lane bench trains a nominal part, because the lane's transistors are nominal. Its
blocks run without the mismatch draws and measure the strobe at both ends of every coarse
tap and every fourth trim code. The blocks bench runs every block with its sixteen mismatch
draws, measures the strobe delay at all 256 codes and the trim at all 63, and judges the
margin rows at the strobe part 3 times the 90 % upper bound of the draws' pooled sigma to
each side of their mean. At each
corner both benches run the ZQ replica sweep, the logic's ZQ loop on the model for the
driver and termination codes, the strobe, sampler, equaliser and pulse runs at those codes,
build the model, and then run the logic's whole bring-up on it. Each bench makes every run
it uses.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| PRBS7 errors, write and read, word to word | 0 | 0 | 0 | 0 | schematic, lane |
| bits compared | 256 | 256 | 256 | at least 254 | schematic, lane |
| read eye height at the receiver pad | 71.2 mV | 67.7 mV | 75.0 mV | at least 70 mV at ss | schematic, lane |
| read eye width at the receiver pad | 0.68 UI | 0.68 UI | 0.68 UI | at least 0.5 UI at ss | schematic, lane |
| read eye at the equaliser's differential output, height and width | 194.4 mV, 0.83 UI | 147.5 mV, 0.84 UI | 211.5 mV, 0.80 UI | | schematic, lane |
| model eye at the equaliser's output on the lane's pattern, and its error | 184.4 mV, 5.2 % | 136.5 mV, 7.5 % | 206.6 mV, 2.3 % | within 20 % | model against schematic |
| trained sampling instant in the bits at the equaliser's output, first and settled | 0.33, 0.32 UI | 0.31, 0.28 UI | 0.37, 0.36 UI | | schematic, lane |
| write: errors, voltage margin, early and late margin at the fixed point | 0, 24.7 mV, 0.19 / 0.36 UI | 0, 26.2 mV, 0.35 / 0.32 UI | 0, 12.1 mV, 0.33 / 0.36 UI | | schematic, lane |
| energy per bit, write and read | 0.585 pJ | 0.506 pJ | 0.727 pJ | at most 1.0 pJ at tt | schematic, lane |
| of which the read equaliser | 0.097 pJ | 0.078 pJ | 0.133 pJ | about 0.1 pJ (plan) | schematic, lane |
| lane codes: pull-up, pull-down, VREF of bit 0, delay, trim, boost | 47, 57, 55, 134, +4, 2 | 110, 100, 55, 110, +2, 2 | 26, 36, 53, 106, +4, 2 | | logic on the lane bench's model |
| CPU time of the lane bench's characterisation, sparse strobe codes | 8.7 min | 8.2 min | 8.7 min | 15 min | lane |
| CPU time per simulated bit of the lane transient | 2.81 s | 2.39 s | 2.94 s | 3 s | lane |

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| pull-up / pull-down / DQ termination (driver) at 0.25 V | 40.1 / 40.2 / 40.2 ohm | 40.0 / 39.8 / 39.8 ohm | 41.3 / 40.7 / 40.7 ohm | 36 to 44 ohm | schematic, blocks |
| strobe pad termination at 0.25 V | 40.2 ohm | 39.8 ohm | 40.7 ohm | 36 to 44 ohm | schematic, blocks |
| pull-up / pull-down code (distance to the top) | 48 / 57 (79 / 70) | 110 / 100 (17 / 27) | 26 / 36 (101 / 91) | 0 to 127 | logic on the model |
| ZQ comparator offset, mean + 3 sigma, seeds 1 to 16 | 1.16 mV | 1.11 mV | 1.14 mV | 1.5 mV (plan) | schematic, blocks |
| strobe delay step, all 256 codes | 1.54 ps | 1.94 ps | 1.38 ps | at most 6 ps | schematic, blocks |
| strobe delay range | 300 ps (2.40 UI) | 416 ps (3.33 UI) | 228 ps (1.83 UI) | at least 1.25 UI | schematic, blocks |
| strobe duty-cycle error, worst nominal code, seeds 1 to 16, trim at 0 | -12.4 ps | -16.9 ps | -9.2 ps | 1.5 ps (plan) | schematic, blocks |
| duty trim step, and range each way | 1.09 ps, 26.7 ps | 1.31 ps, 35.1 ps | 0.93 ps, 21.3 ps | | schematic, blocks |
| strobe draws' pooled sigma of odd timing, and its 90 % upper bound | 4.13, 5.47 ps | 6.18, 8.19 ps | 3.00, 3.98 ps | | schematic, blocks |
| judged strobe parts' odd timing less the nominal at their trained codes, +3 / -3 times the bound | +14.8 / -18.1 ps | +22.6 / -26.9 ps | +11.0 / -13.0 ps | | model |
| the same of the parts realised on transistors at those codes, trim at 0 | +14.8 / -17.5 ps | +22.6 / -26.7 ps | +11.6 / -13.3 ps | | schematic, blocks |
| judged parts on transistors at their trained delay and trim, +3 / -3 | -0.46 / -0.73 ps | +1.11 / -2.35 ps | +1.77 / +0.88 ps | a trim and a delay step (2.62, 3.24, 2.31 ps) | schematic, blocks |
| strobe drift after the four preamble cycles | 1.7 ps | 2.0 ps | 1.7 ps | | schematic, blocks |
| sampler offset, even less odd, mean + 3 sigma, at the pad through the equaliser | 8.8 mV | 12.9 mV | 7.7 mV | 8.5 mV (plan) | schematic, blocks |
| sampler aperture after the clock crossing, at the equaliser's output | 17.8 ps | 24.5 ps | 14.2 ps | | schematic, blocks |
| largest VREF step over 128 codes | 1.18 mV | 1.12 mV | 1.24 mV | 1.25 mV (plan) | schematic, blocks |
| trained VREF codes, bits 0 to 7, nominal part | 58 58 57 53 55 51 54 54 | 57 58 56 53 56 50 53 53 | 56 56 55 53 53 50 52 53 | | logic on the model |
| trained delay code and trim: nominal, +3, -3 part | 134 +3, 123 -16, 133 +23 | 112 +1, 97 -19, 111 +25 | 106 +4, 95 -12, 105 +23 | | logic on the model |
| peak-distortion eye at the equaliser's output, referred to the pad, with crosstalk | 141.3 mV, 0.80 UI | 137.7 mV, 0.79 UI | 138.2 mV, 0.82 UI | | model |
| voltage margin of the worse judged part at its trained point, 1e-12 | 33.3 mV | 27.3 mV | 36.7 mV | at least 20 mV at ss | model |
| time margin of the worse judged part at its trained point, 1e-12 | 0.196 UI | 0.167 UI | 0.222 UI | at least 0.15 UI at ss | model |
| margins of the judged parts at their best points | 54.2 mV, 0.163 UI | 48.4 mV, 0.175 UI | 52.9 mV, 0.140 UI | | model |
| margins with no receiver mismatch, at the best point | 58.9 mV, 0.172 UI | 55.0 mV, 0.194 UI | 58.0 mV, 0.157 UI | | model |
| reach, trace loss at 4 GHz with positive margin, trained at each loss | 13.00 dB | 13.00 dB | 12.75 dB | at least 9 dB, stretch 10 dB | model, logic on the model |
| reach at the best point | 14.55 dB | 14.36 dB | 13.76 dB | | model |
| training time of the slowest part, ZQ and read training of the byte | 47.4 us | 47.4 us | 41.3 us | at most 100 us | logic on the model |
| checks of the logic bench that the trained codes miss, nominal and judged parts | 0 | 0 | 0 | 0 (own row) | logic on the model |
| margins over a crossing of -10 to 105 °C in one-degree steps, an update after each, worse judged part | 33.2 mV, 0.192 UI | 27.1 mV, 0.165 UI | 36.2 mV, 0.208 UI | at least 20 mV and 0.15 UI at ss (own rows) | model, logic on the model |
| the same on the trained codes with no update, worse end of the range | -0.5 mV, -0.002 UI | -67.0 mV, -0.158 UI | 0.6 mV, 0.002 UI | | model |
| longest tracking update of the crossings, and the updates | 1.86 us, 390 | 1.79 us, 230 | 1.83 us, 230 | at most 5 us (own row) | logic on the model |
| impedance furthest from 40 ohm after the move and ZQ again (at -10, -10, 105 °C) | 40.5 ohm | 39.9 ohm | 40.9 ohm | 36 to 44 ohm (own row) | schematic, blocks |
| strobe delay move from -10 to 105 °C at codes 0 / 128 / 255 | 27.3 / 43.2 / 58.6 ps | 34.6 / 54.6 / 74.3 ps | 21.8 / 34.3 / 46.7 ps | | schematic, `python3 -m dqslice.drift` |
| judged parts on transistors where the crossing leaves them, worse, against the allowance | 1.05 ps | 3.65 ps | 1.74 ps | a trim and a delay step | schematic, blocks |
| CPU time of the blocks bench's characterisation | 50.7 min | 46.9 min | 49.1 min | 15 min | blocks |

The read equaliser at its default boost code 2, in the blocks bench of the same run, with
both samplers on their complementary clocks as its load (`doc/ctle.rst` has how each figure
is measured):

| figure | tt | ss | ff | budget (plan) | from |
|---|---|---|---|---|---|
| DC gain, pad less VREF to the differential output, from a VREF step at code 64 | 1.127 | 0.868 | 1.290 | at least 0.8 at ss | schematic, blocks |
| boost at 4 GHz over DC | 6.00 dB | 5.73 dB | 5.15 dB | 4 to 6 dB at ss | schematic, blocks |
| zero of each stage, fitted | 1.86, 1.88 GHz | 1.42, 1.43 GHz | 2.57, 2.57 GHz | 1.2 to 2.0 GHz at ss | schematic, blocks |
| first pole, lower stage | 2.88 GHz | 2.07 GHz | 4.05 GHz | | schematic, blocks |
| compression on a 0/225 mV PRBS7 at 8 Gb/s | 1.29 dB | 0.93 dB | 1.36 dB | under 1 dB at ss | schematic, blocks |
| noise at the pad, equaliser alone and with the samplers' 1 mV | 0.95, 1.30 mV | 1.26, 1.71 mV | 0.80, 1.11 mV | 1.6 mV rms | schematic, blocks |
| offset, mean + 3 sigma of seeds 1 to 16, at the pad | 14.9 mV | 14.9 mV | 15.3 mV | 15 mV | schematic, blocks |
| input capacitance at the pad | 5.2 fF | 5.1 fF | 5.4 fF | 15 fF | schematic, blocks |
| current, on and with en low | 1.76 mA, 0.04 uA | 1.48 mA, 0.82 uA | 2.28 mA, 0.02 uA | 2.4 mA, 1 uA | schematic, blocks |
| headroom: input devices at a zero, tails at a one | 70.0, 78.7 mV | 21.5, 50.8 mV | 87.2, 102.7 mV | positive | schematic, blocks |
| samplers' kick left at each other's aperture, at the pad | 2.25 mV | 1.22 mV | 2.39 mV | in the budget | schematic, blocks |
| settling after en rises | 750 ps | 1000 ps | 750 ps | within the 1 ns static preamble | schematic, blocks |

| figure | value | limit | from |
|---|---|---|---|
| worst setup slack, slow and fast corner | +23.2 ps, +119.9 ps | at least 0 | layout, flow |
| worst hold slack, slow and fast corner | +40.5 ps, +10.8 ps | at least 0 | layout, flow |
| detailed router's violations | 0 | 0 | layout, flow |
| CPU time of the flow | 37.8 min | 40 min (plan) | flow |
| logic bench: failures, tests, listed misses | 0, 26, 2 | 0, at least 4 | logic on the model |

The margins are taken by peak-distortion analysis of the transistor pulse responses at the
read equaliser's differential output, referred to the pad by its DC gain from a VREF step,
with the trace's tail carried on to 20 ns, the far-end crosstalk of both neighbours, 1.5 ps
rms random and 5 ps deterministic jitter, the equaliser's and the samplers' noise at the
pad, half the samplers' offset difference measured at the pad through the equaliser, the
samplers' kick left at each other's aperture, and the strobe drift on the late side. The
duty-cycle error left by the trim sits in the odd sampling instant, and the VREF and delay
codes are taken where they fall, each term counted once. They are estimates at 1e-12 and
assume that noise and jitter, as `doc/model.rst` sets out. With the equaliser the margin
rows are met at ss at the points that the logic trains to, and the reach row, which trains
the logic again at every loss, is met at every corner and beyond the stretch row's 10 dB.
Without it the pulses left 18.5 mV and 0.150 UI at ss even with no receiver mismatch, because
the pad's peak-distortion eye is about 52 mV; `doc/margins.rst` keeps that analysis and the
three attempts made before the equaliser.

The margin rows judge the strobe part whose odd timing lies 3 times the 90 % upper bound of
the draws' sigma to each side of their mean, as the samplers' offsets are judged at 3 sigma.
The draws are run at delay codes 0, 64, 128, 192 and 240, and their variance is pooled over
the five codes, because a sigma from sixteen draws at one code is uncertain by about 18 % and
the codes' own sigmas scatter by as much. The codes hold the same seeds, so the bound takes
the 15 degrees of freedom of one code, 1.325 times the pooled sigma (`doc/margins.rst`). For
those parts the duty-cycle corrector's load drivers were weakened from 7 to 5 fins, so the
trim reaches -35.5 to +35.0 ps at ss and covers the parts at every delay code with at least
4.4 ps to spare at every corner (`doc/failures/dcc-trim-range-bound.rst`); its step grew to
1.31 ps at ss, and the trim ratio register resets to 43 for it. The blocks bench realises
each judged part on transistors at the delay code that the logic trained for it, as a draw
whose offsets, the corrector's aside, are scaled onto the model's deviation at that code, and
runs it at the trained trim. In the CI run of faa3201 every part lands within 0.7 ps of the
model's deviation at its code and keeps -0.46 and -0.73 ps at tt (delay codes 123 and 133),
+1.11 and -2.35 ps at ss and +1.77 and +0.88 ps at ff, within a trim and a delay step, so the
project's own row strobe_part_check is met at every corner, by 0.53 ps at ff (schematic).
Before training chose bands with room to move, the parts at tt trained at codes 222 and 36,
in bands cut by an end of the range, and the row was met by 0.24 ps at tt (CI run of
4167624); before read training's last sweep over every delay code, the logic trained the +3
part at tt in a delay run cut by code 0, where it kept +4.71 ps, and its codes missed the
logic bench's delay check (row training_checks, `doc/attempts/training_checks_1.rst`).

The lane is error-free at every corner. The doubled strobe receiver raised the energy at tt
from 0.447 to 0.490 pJ a bit, and the read equaliser, which is on from the read turnaround
to the end of the read, adds about 0.1 pJ a bit.

![Eyes at tt](doc/plots/lane_eyes_tt.png)

![Eyes at ss](doc/plots/lane_eyes_ss.png)

The logic bench runs 38 cases on the committed model files of the three corners
(`dqslice/data/`, written by `make model-data` at 77fc48d, with the resized corrector and the
read equaliser's pulses and offsets, and drift tables added by `python3 -m dqslice.drift`):
normal bring-up at tt, ss and ff, missing ZQ resistor, ZQ stop, a pause that never ends and
six pauses late in calibration, a new ZQ command after a missing resistor and after a pause
time-out, eye off centre in VREF, no eye, the eye at eight strobe phases across a UI at each
corner, the tt eye 40 ps early, comparator noise on the comparison level, a ZQ update
between bursts, mission loopback with the equaliser's enable checked against the read
window, the boost register, a read word slip of 3, 9 and 14 bits, the nominal and both
judged strobe parts at each corner, and the Icarus reset test. Twelve drift cases follow the
temperature across its range at each corner and with the +3 sigma part at ss and ff, on the
timer, at once, past the window, after a 5 % VDD step, and with an update requested during a
read, a ZQ stop and training and reset during an update (`doc/logic.rst`, section "Drift
cases"). One case is a listed miss: in `vref_offset` the equaliser's eye referred to the pad
is 141 mV high at tt against 55 mV on the pad, so an eye moved up by 45 mV still holds the
VDDQ/4 code and the VREF codes need not step outward (`signoff/pending`). `duty_tt`, a listed
miss before, passes since training takes the bounded middle band at tt.

Read training shares its run trackers: one for the byte over delay and eight that serve
the VREF sweep and, in two passes over the window, the training and trim bursts of each
trim sweep, with one centre adder read a tracker a cycle and a shift-and-add trim product
(`doc/logic.rst`). A run cut by an end of its sweep counts half its length against a run
with both edges seen, and the first delay sweep fixes the slip of the run it takes. Against
the logic before this change (commit 3e4fd09, the same model files), every case finds the
same ZQ codes, VREF codes and slip. The delay moved by one code in `normal_tt`,
`zq_rerun_rzq`, `between_bursts`, `loopback` and `slip_ss` and by one or two codes in some
steps of the phase cases, and the trim by one or two codes in most trained cases (for
example 8 to 7 in `normal_tt`, 2 to 0 in `normal_ss`, 6 to 7 in `normal_ff`). They moved
because each trim sweep now reads its window twice, once a burst, so the model's seeded
noise falls on other reads; a copy with the old run rule and the shared trackers printed the
same lines, and on ideal reads the trim bench gives the same codes as before. Over seeds 2
to 6 each duty part's mean trim error moved by at most 0.4 ps. When the window of the trim
sweeps reaches code 0 or code 255, read training sweeps the byte once more over every delay
code after the trim and moves the delay where the best run lies outside the window
(`doc/logic.rst`, section "Bands cut at both ends of the range"). With training's band
choice the slowest bring-up of the judged parts takes 47.4 us at tt and ss and 41.3 us at ff
(CI run of faa3201); the slowest case of the logic bench is 61.9 us (`zq_rerun_pause`, with a
20 us ZQ pause), under 100 us.

The channel is the project's own model of a 40 ohm trace with 7.0 dB of loss at 4 GHz,
200 fF at each end and two neighbours coupled along the whole trace (`doc/channel.rst`).
No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

Four planted faults come with the parts that they test, each a patch applied to a copy:
the read equaliser's stage 2 degeneration resistor entered as 711 ohm instead of 171 takes
the trained margins at ss to 9.9 mV and 0.088 UI (row margin_voltage, the blocks bench
rerun at ss, 43.4 CPU minutes), its boost bits wired to each other's capacitors take the
boost's smallest rise between codes to -0.72 dB at ss (row ctle_boost_rise of the short
bench `equaliser`, 6 CPU seconds of ngspice), the ZQ loop confirming its crossing at the
code above fails the logic bench, and a post-route change that removes hold buffers fails
hold_slack by 11.2 ps. All four were caught in the CI run of faa3201. The doubled-wire run is a make target (`make wires CORNER=ss`) and not in CI; its
runs at the three corners are in `doc/wires.rst`. Every such part, and every figure that is missed, is listed in
`signoff/pending` with its reason. The crossed corners (slow and cold, fast and hot at low
supply, passives against transistors) were run outside CI, see `doc/crossed_corners.rst`.

## The lane run

One lane run at a corner first characterises the blocks for its codes without the mismatch
draws, trains a nominal part on the model, then simulates one transient of about 40.8 ns with
every block of the data path as transistors (the ZQ replica and comparator, on supplies of
their own, are left out):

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
receiver pad folded on the UI, and the equaliser's eye is its differential output folded the
same way, where the samplers decide. The lane also prints where `clk_e` plus the sampler's
aperture falls in the bits at the equaliser's output, first and settled, and the model's
eye on the same pattern and aggressor phases against the equaliser's eye. The equaliser is
enabled with the read termination and runs at the default boost code of the `BOOST`
register. The energy counts every supply of the IP and the energy dissipated in its three
terminations, over both bursts, and is divided by 256 bits. The strobe path is charged in full to the one lane, and the ZQ blocks are
left out.

## The logic's layout

The control logic (`logic/*.sv`, testbenches left out) goes through the kit's stock
OpenROAD flow for asap7 with `flow/config.mk` and `flow/dq_ctrl_top.sdc`: synthesis with
Yosys's built-in slang front end at the slow corner, timing repair at the slow and fast
corners with a 5 % derate, a free placement site on each side of every cell, and a timing
step of its own on the routed layout with the parasitics that OpenRCX extracts
(`dqslice/flow.py`, `flow/timing.tcl`). It is the bench `flow` of the sign-off, and `make
flow` runs it alone, at three threads in `build/flow`. The flow's `make lvs` fails as
installed and is not called. In the CI run of faa3201, with the tracking update in read
training and the update scheduling of `track_ctrl`, it met setup by 39.7 ps (slow corner)
and hold by 11.1 ps (fast corner) with no router violations, in 45.7 CPU minutes (layout);
in the CI run of 4167624, before drift tracking, it met them by 23.2 and 10.8 ps in 37.8. The logic, with the equaliser's boost register, synthesised to 10,150 cells
(1,222 registers) at 7ca7577; the cell count of later runs was not read. The
planted layout fault (`tests/faults/hold_eco_after_route.patch`) is a post-route change
through the flow's pre-final-report hook that removes a chain of hold buffers and leaves
the wires as routed; it fails hold_slack by 11.2 ps and reruns only the finishing steps and
the timing, in 1.4 CPU minutes (CI run of faa3201). Constraints, figures, costs and how a rerun in a used
folder behaves are in `doc/flow.rst`. `make flow-plot` draws the routed block from the
flow's GDS:

![Routed logic](doc/plots/flow_layout.png)

## Using it

You need the machine's ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts
under `$FLOW_HOME`, the ASAP7 models under `$PDK_ROOT`, and the `signoff` command, which the project needs for its sign-off. Two
commands set up everything else and run the work:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, runs the blocks bench and the transistor lane at the typical corner and prints their figures (add `CORNER=ss` or `CORNER=ff` for another corner, `WORDS=2` for a short lane) |
| `make test` | installs the Python packages and runs the tests |

Other targets: `make blocks` runs the blocks bench alone, `make logic` the logic bench,
`make flow` the logic's OpenROAD flow, `make model-data` writes the per-corner model files for the logic bench, `make
lane-corners` runs the lane at all three corners one after another, and `make divider`
runs a short lane twice with the retimer's dividers forced into each state through `.ic`.
`python3 -m dqslice.lane --codes PU,PD,VREF,DELAY,TRIM` skips the blocks bench while you work.
`python3 -m dqslice.ctle --corner ss` characterises the read equaliser alone at a corner
(also `ss_cold`, the ss header at -10 C), with its VREF from the DAC's taps, and
`python3 -m dqslice.runbench benches/rx_ctle_tb.sp --corner ss` runs its plain testbench, and
`python3 -m dqslice.ctle --rows --corner ss` the short bench `equaliser` (DC gain and the
boost at every code). `python3 -m dqslice.ctle_study` judged read equaliser transfers on the
flat receiver's model files at the point that the logic trains to (`doc/ctle_study.rst`); it
refuses the model files committed since, whose pulses are taken through the equaliser.
`python3 -m dqslice.boost_reach` takes the read pulses on transistors at every boost code and
gives the reach at each on the model files, `python3 -m dqslice.plots --trace ss OUT.png`
plots the logic's training reads on a model file, and `python3 -m dqslice.plots --contour ss
OUT.png` the model's eye, its 1e-12 contour and the trained points. The datasheet is
`doc/datasheet.rst`.
The boost is the `BOOST` register at 0x34 (bits 1:0, reset 2, the bench channel's code),
which training does not change.

`make drift CORNER=tt` trains the nominal part at a corner, follows the temperature to 105 °C
(`DRIFT_TEMP=...` for another) on the model with the logic's updates, runs ZQ again on
transistors there, and runs the lane at that temperature on the trained and on the updated
codes side by side; `python3 -m dqslice.drift --corner ss` runs the drift probes alone, and
with `--model FILE` writes their table into a model file. The drift tracking, its figures and
the recorded `make drift` run are in `doc/drift.rst`.

`make wires CORNER=ss` runs the lane with every wire load doubled, with the blocks' mismatch
draws and margins, at one corner, and `make wires-nominal CORNER=ss` the cheaper form that
trains the nominal part only and measures the strobe delay at every code. Neither is part of
CI, which has no room for them: the nominal form ran as a bench of the sign-off in the CI run
of f5bef76, which then took 49.9 minutes and 302.5 CPU minutes. The runs made at tt, ss and
ff, and how the eye, the delay step and range, the margins and the energy move, are in
`doc/wires.rst`.

The CI run of faa3201 took 44.4 minutes of wall time and 317.6 CPU minutes on this 8-core
machine, with nothing else running (`/usr/bin/time` over `bash .ci/run`, which counts the
whole process tree), and ended SIGNOFF OPEN with 982 tests passed, 29 of 30 rows met and all
four planted faults caught. It is the first run with drift tracking: the drift runs, the
judged parts' temperature crossings and their realisation where the updates leave them in
the blocks bench, and twelve drift cases in the logic bench; `make test` now spreads its
tests over the cores and took 2.2 minutes. Every ngspice run takes one of a slot a core
(`doc/cost_blocks.rst`), so the sign-off's benches side by side hold eight runs at a time,
and the flow runs beside them at three threads. The sign-off runs its faults after the
benches, so the rerun of the blocks bench at ss for the equaliser fault adds its own wall
time (the four faults took 9.1 minutes). Each ngspice run's CPU time is its own, read from
its process by `os.wait4`; a characterisation's figure is the CPU time of the bench's
process and every child it reaped, read once at its end (`blocks_cpu_s`). The CPU time of
each bench in that run, from the figures that the benches print, against the ledger of the
architecture's section "Budgets":

| bench | tt | ss | ff | ledger |
|---|---|---|---|---|
| blocks, characterisation with the mismatch draws | 50.7 min | 46.9 min | 49.1 min | 22 a corner with the read equaliser |
| of which the strobe path's runs (`blocks_strobe_cpu_s`) | 22.8 min | 23.0 min | 24.3 min | |
| of which the samplers' runs behind the equaliser (`blocks_sampler_cpu_s`) | 7.0 min | 6.9 min | 6.9 min | |
| of which the equaliser's own runs (`blocks_ctle_cpu_s`) | 2.1 min | 1.4 min | 2.1 min | |
| of which the drift runs (`blocks_drift_cpu_s`) | 7.2 min | 4.3 min | 4.2 min | |
| lane, characterisation without draws, sparse strobe codes | 8.7 min | 8.2 min | 8.7 min | 7 a corner |
| lane, transient of 256 bits | 12.0 min (2.81 s a bit) | 10.2 min (2.39 s a bit) | 12.5 min (2.94 s a bit) | 3 s a bit |
| lane, both | 20.7 min | 18.4 min | 21.2 min | 20 a corner |
| equaliser, DC gain and boost codes (its ngspice runs) | | 0.1 min | | |
| flow, at three threads | 45.7 min | | | 40 |
| logic | 6.2 min | | | 10 with its fault |
| planted faults: equaliser degeneration (blocks at ss) | | 43.4 min | | 22 |
| planted faults: logic, layout | 6.1 min, 1.4 min | | | (in the logic's 10), 5 |

CI's aim is 30 minutes, and it must stay within 45 minutes here and 240 CPU minutes in all,
so that it fits CI's 120 minutes on a 2-core machine. The wall time is met by 0.6 minutes and
the aim is missed by 14.4, and the CPU minutes are 77.6 over, so they stand in
`signoff/pending` as a budget row. A second run of the same benches, at 4d768ca, took 50.9
minutes and 364.5 CPU minutes with the same verdict and figures, on a host about 15 % slower,
so the 45 minutes are missed too (budget_ci_wall in `signoff/pending`). The CI runs of
90dfc8b and c15aa60, which changed only documents, took 107.7 and 83.3 minutes and 755.6 and
589.1 CPU minutes with the same verdict; `doc/cost_ci.rst` lists every run since drift
tracking with its phases. Earlier runs, before drift tracking, follow.

The CI run of e623fb0 took 40.4 minutes and 267.1 CPU minutes, with 783 tests passed, 25 of
26 rows met and all four faults caught; its benches' and faults' figures added up to about
260 CPU minutes (blocks 37.1, 36.8 and 39.8 at tt, ss and ff, lane 20.9, 20.0 and 22.5, flow
36.1, the equaliser fault's rerun 38.5), and the rest was `make test` in one process (5.0
minutes of wall time) and the sign-off itself. The same
circuits and benches took 38.8 minutes and 254.6 CPU minutes in the CI run of 4167624, and
47.1 minutes and 319.1 CPU minutes in that of 87ab023 (only the README changed between
them), the latter while the host ran slower: the same strobe part-draw deck alone took 35.9
CPU s just after it against 24.8 s two hours before. In the run of e623fb0 the host reported
2445 MHz, the tests of `make test` took 5.0 minutes against 7.9 in an earlier, unfinished
run of the same commit, and the benches took 5 to 10 % more CPU time than in the run of
4167624 (blocks at tt 37.1 against 35.0 minutes, the lane transient at tt 2.68 against 2.53
s a bit). Both of CI's time figures therefore move with the host by tens of per cent, and
neither has margin here. The runs of 0f92d22 and 37a3aa1, with the same circuits and benches
as each other, took 248.1 and 240.5 CPU minutes. Since 0f92d22 the strobe's delay sweep runs
in two parts and its trim sweep in one, the lane bench's sparse sweep steps the fine code
within a tap in one period, and the reach is bisected in seven trainings rather than nine,
about 10 CPU minutes of work in all (`doc/cost_strobe.rst`); read training's last sweep over
every delay code added about 1.5 CPU minutes to the flow. The blocks bench's
characterisation misses both its own 15 CPU minutes and the ledger's 22 a corner, most of it
in the strobe path's sweeps and draws, and its rerun for the model-row fault costs as much
again at ss (38.5 against the ledger's 22). The lane bench misses the ledger's 20 a corner
by 0.9 at tt and 2.5 at ff and meets it at ss, and its transient meets 3 CPU s a bit at
every corner in that run (`signoff/pending`). A further CI run, of 709d7dc (only this README
changed), took 42.4 minutes and 290.1 CPU minutes, with 783 tests passed, the same 25 of 26
rows met and all four faults caught: the blocks bench took 40.4, 41.1 and 47.4 CPU minutes
at tt, ss and ff and 48.2 for the fault's rerun at ss, and the lane transient 2.70, 2.45 and
3.10 CPU s a bit, over 3 at ff. The doubled-wire rerun is not in CI, which has no room for
it.

`make signoff` runs `signoff run signoff/lane.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints after the sign-off.

The release bars were tried in the clone of the CI run of 4167624 after it, with `signoff
run signoff/lane.toml --release` (27.0 minutes). It ended SIGNOFF OPEN, not signed off, with
25 of 26 rows and all four faults passed: the one item left open is the pad eye at ss
(67.7 mV against 70 mV), which `signoff/pending` lists as out of reach after three recorded
attempts. Only SIGNOFF PASS is signed off, so the slice is not ready for release. The same
try in the clone of the CI run of 0f92d22 had ended SIGNOFF FAIL, on that row and on the
project's own rows training_checks and strobe_part_check at tt, which the last delay sweep
of read training has since met.

On a fresh clone of df0da74 with an empty HOME, `make lane` set up the Python packages and
ran the blocks and the lane at tt (0 errors in 256 bits, 71.2 mV at the pad, 0.585 pJ a bit),
and `make test` passed its 775 tests. Nothing was missing from the README's steps.

The Python packages are numpy, scipy, scikit-rf, cocotb, pytest, pytest-xdist and matplotlib, pinned in
`requirements.txt`. A block testbench runs at one corner with
`python3 -m dqslice.runbench benches/NAME.sp --corner tt`, or at a crossed corner with
`--crossing NAME`.

## Contents

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, with ports in `doc/blocks.rst` |
| `benches/` | plain ngspice testbenches of the blocks |
| `logic/` | SystemVerilog of the data path and the control, described in `doc/logic.rst` |
| `dqslice/` | lane and blocks scripts, channel generator, block characterisation, link model, logic bench, flow bench, read equaliser study, measurements and plots |
| `flow/` | the logic's OpenROAD flow: its configuration, constraints, post-tree and timing scripts, and the layout plot |
| `dqslice/data/` | the per-corner model files of the logic bench, generated by `make model-data` (each names its command in `generated_by`) |
| `tests/` | the tests, the cocotb cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block conventions, channel, read equaliser and its study, model, logic, margins and attempts (tables written by `python3 -m dqslice.margin_tables`), design review table, crossed corners, cost of the block runs and the lane, notes on design failures, plots |
