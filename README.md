# x8 DQ data slice

This is the controller side of one LPDDR5-style byte at 8 Gb/s per pin, for the memory
controller of a mobile application processor. It is a pre-layout design on the ASAP7
predictive FinFET models, with a 0.7 V core supply and a 0.5 V VDDQ. One DQ lane and the
read strobe are built as transistors and simulated in ngspice through pads and channel.
The other seven bits of the byte will exist only in the link model.

Signalling is LVSTL. The driver has NMOS pull-ups to VDDQ and NMOS pull-downs, and the far
end is terminated to VSS, so a one sits near VDDQ/2 and a zero near 0 V. The driver and the
40 ohm on-die termination are built from six 240 ohm legs each, with 7-bit codes that ZQ
calibration will find against an external 240 ohm reference. The read strobe is a 4 GHz
differential pair, edge-aligned with the data. The controller delays it by a coarse buffer
chain and a switched-load fine line, and samples DQ with two PMOS-input StrongARM
samplers, one on each strobe edge, against a per-bit read VREF.

```
 word logic 500 MHz            transistor lane (VDD 0.7 V, VDDQ 0.5 V)                 bench (nominal at every corner)
 PRBS7 gen -> gearbox 16:4 -> ser4 (2 GHz qclk0..3 via qclk_buf) -> lvstl_drv --+-- pad -> channel (RLGC, 2 aggressors) -> bench DRAM
                                                                                |               40 ohm drv / 40 ohm term / 200 fF
 PRBS7 chk <- gearbox 4:16 <- retimer <- sampler x2 <---------------------------+ odt                      |
                                  ^        ^ vref_dac                           |                          |
                 rd_en -----------+--------+-- dqs_buf <- dly_fine <- dly_coarse <- dqs_rx <- RDQS_t/c pads (odt each) <- 2 channel copies
```

## Results

Every figure below comes from the schematic, that is, transistor-level ngspice runs of
the blocks with junction estimates and wire loads, with no extracted layout. They were
made by one lane run at each corner (`python3 -m dqslice.lane --corner C`, the command
behind `make lane`), with the codes from the lane's plain search. `signoff run` repeats
these runs in CI.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors, write and read, word to word | 0 | 1 | 0 | 0 |
| bits compared | 256 | 256 | 256 | at least 254 |
| read eye height at the receiver pad | 80.8 mV | 76.3 mV | 82.9 mV | at least 70 mV at ss |
| read eye width at the receiver pad | 0.74 UI | 0.73 UI | 0.73 UI | at least 0.5 UI at ss |
| write eye height at the bench DRAM pad | 90.7 mV | 86.1 mV | 96.1 mV | |
| energy per bit, write and read | 0.394 pJ | 0.354 pJ | 0.460 pJ | at most 1.0 pJ at tt |
| pull-up / pull-down / termination at 0.25 V | 40.1 / 40.2 / 40.2 ohm | 40.0 / 40.0 / 40.0 ohm | 40.4 / 40.0 / 40.0 ohm | 36 to 44 ohm |
| pull-up / pull-down code | 48 / 57 | 110 / 99 | 27 / 37 | 0 to 127 |
| strobe delay code and delay | 185, 437 ps | 3, 313 ps | 161, 312 ps | |
| strobe delay range, codes 0 to 255 | 298 ps | 415 ps | 227 ps | at least 1.25 UI (156 ps) |
| CPU time per simulated bit | 9.3 s | 6.6 s | 9.7 s | |

The energy at tt is made up of the write path (serialiser, clocks and driver, 0.120 pJ),
the DQ termination (0.028 pJ), the two strobe terminations (0.057 pJ), the strobe path with
the clock inputs of the byte's other fourteen samplers (0.133 pJ), and the samplers, VREF DAC and
retimer (0.056 pJ).

The one error at ss is the first one of the read burst after the preamble and six zeros.
The untrained read VREF sits at VDDQ/4 (119 mV at ss) while the eye centre is at 100 mV.
Read training, which sets VREF per bit, is not built yet, so the row of error-free PRBS at
every corner stands in `signoff/pending`. The impedances above come from the lane's plain
code search, not from ZQ calibration, and the strobe range is from codes 0 and 255 alone,
so neither is the specification's row yet.

![Eyes at tt](doc/plots/lane_eyes_tt.png)

![Eyes at ss](doc/plots/lane_eyes_ss.png)

The channel is the project's own model of a 40 ohm trace with 7.0 dB of loss at 4 GHz,
with 200 fF at each end. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

Not built yet: the ZQ replica and comparator, the control logic (bring-up, ZQ loop, read
training, registers), the link model, the mismatch runs, the doubled-wire run, the
logic's OpenROAD flow and the planted faults. Every such part, and every budget figure
that is missed, is listed in `signoff/pending` with its reason.

## The lane run

One lane run at a corner finds its codes, then simulates one transient of about 39 ns
with every block of the data path as transistors:

1. A write burst of 8 words (128 bits of PRBS7) from the logic's generator and gearbox,
   through the serialiser, driver, pad and channel into the bench DRAM's 40 ohm
   termination. The bits are sampled at the DRAM pad at its best phase.
2. A turnaround with the driver off and the terminations on.
3. A static strobe preamble (RDQS_t low, RDQS_c high) for 1 ns, during which `rd_en`
   rises, then two toggling preamble cycles.
4. A read burst of the same 128 bits from the bench DRAM with the strobe, four postamble
   cycles, and `rd_en` falling after them.

The retimer's nibbles are taken at each rising edge of `rclk` and go through the logic's
read gearbox and checker, word for word. The read eye is the 128-bit waveform at the
receiver pad folded on the UI. The energy counts every supply of the IP and the energy
dissipated in its three terminations, over both bursts, and is divided by 256 bits. The
strobe path is charged in full to the one lane.

Until the ZQ loop and the read training exist, the codes come from a plain search in the
lane script on the transistor blocks at the corner. The driver and termination codes are
those nearest 40 ohm with the pad held at 0.25 V. The read VREF code is the one for
VDDQ/4. The strobe delay code is the one that puts `clk_e` nearest the middle of a UI
after a strobe edge, from the delay measured at codes 0 and 255.

## Using it

You need the machine's ngspice 45, Icarus Verilog, Yosys, the ASAP7 models under
`$PDK_ROOT`, and the `signoff` command, which the project needs for its sign-off. Two
commands set up everything else and run the work:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, runs the transistor lane at the typical corner and prints its figures (add `CORNER=ss` or `CORNER=ff` for another corner) |
| `make test` | installs the Python packages and runs the tests |

A lane run takes about 30 to 45 minutes of one core, depending on the corner. CI runs the three corners in parallel through `signoff run` and took about 46 minutes in all. `make lane-corners` runs all three
corners one after another. `make divider` runs a short lane twice at tt with the
retimer's divider forced into each state through `.ic`, and holds the bit slip of the
first run for the second.

`make signoff` runs `signoff run signoff/lane.toml`, which runs the lane at tt, ss and
ff. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints after the sign-off.

The Python packages are numpy, scipy, scikit-rf, cocotb, pytest and matplotlib, pinned in
`requirements.txt`. A block testbench runs at one corner with
`python3 -m dqslice.runbench benches/NAME.sp --corner tt`.

## Contents

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, with ports in `doc/blocks.rst` |
| `benches/` | plain ngspice testbenches of the blocks |
| `logic/` | SystemVerilog of the data path, described in `doc/logic.rst` |
| `dqslice/` | lane script, channel generator, code searches, measurements and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block conventions, design review table, notes on design failures, plots |
