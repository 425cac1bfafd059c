# x8 DQ data slice

This is the controller side of one LPDDR5-style byte at 8 Gb/s per pin, for the memory
controller of a mobile application processor. It is a pre-layout design on the ASAP7
predictive FinFET models. The core supply is 0.7 V and VDDQ is 0.5 V. One DQ lane and the
read strobe are built as transistors and simulated in ngspice through pads and channel.
The other seven bits of the byte will exist only in the link model.

Signalling is LVSTL. The driver has NMOS pull-ups to VDDQ and NMOS pull-downs, and the far
end is terminated to VSS, so a one sits near VDDQ/2 and a zero near 0 V. The driver and the
40 ohm on-die termination are built from 240 ohm legs whose 7-bit codes come from ZQ
calibration against an external 240 ohm reference. The read strobe is a 4 GHz differential
pair, edge-aligned with the data. The controller delays it by a coarse buffer chain and a
switched-load fine line, and samples DQ with two PMOS-input StrongARM samplers, one on each
strobe edge, against a per-bit read VREF.

```
 word logic 500 MHz            transistor lane (VDD 0.7 V, VDDQ 0.5 V)                 bench (nominal at every corner)
 PRBS7 gen -> gearbox 16:4 -> ser4 (2 GHz qclk0..3 via qclk_buf) -> lvstl_drv --+-- pad -> channel (RLGC, 2 aggressors) -> bench DRAM
                                                                                |               40 ohm drv / 40 ohm term / 200 fF
 PRBS7 chk <- gearbox 4:16 <- retimer <- sampler x2 <---------------------------+ odt                      |
                                  ^        ^ vref_dac                           |                          |
                 rd_en -----------+--------+-- dqs_buf <- dly_fine <- dly_coarse <- dqs_rx <- RDQS_t/c pads (odt each) <- 2 channel copies
```

## Results

RESULTS_TABLE

## Using it

You need the machine's ngspice 45, Icarus Verilog, Yosys, the ASAP7 models under
`$PDK_ROOT` and the `signoff` command, which the project needs for its sign-off. Two
commands set up everything else and run the work:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, runs the transistor lane at the typical corner and prints its figures (`CORNER=ss` for another corner) |
| `make test` | installs the Python packages and runs the tests |

`make signoff` runs `signoff run signoff/lane.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints. `make divider` runs the lane twice with the read retimer's divider forced
into each state and holds the bit slip of the first run for the second.

The Python packages are numpy, scipy, scikit-rf, cocotb, pytest and matplotlib, pinned in
`requirements.txt`.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, ports in `doc/blocks.rst` |
| `benches/` | plain ngspice testbenches of the blocks, run with `python3 -m dqslice.runbench benches/NAME.sp --corner tt` |
| `logic/` | SystemVerilog of the data path |
| `dqslice/` | lane script, channel generator, code searches and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block conventions, design review, notes on design failures |
