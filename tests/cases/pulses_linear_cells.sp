* Linear stand-ins for the pulse run's blocks, for a known-answer test of dqslice/pulses.py

* strobe pad termination, 40 ohm whatever its enable
.subckt odt en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss
R1 pad vss 40
.ends odt

* driver, 40 ohm behind half of dout, and 40 ohm to vss while odt_en is at the tt vdd of 0.7 V
.subckt lvstl_drv dout oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vddq vss
E1 x vss dout vss 0.5
R1 x pad 40
B1 pad vss I=v(pad,vss)*v(odt_en,vss)/(0.7*40)
.ends lvstl_drv

* serialiser, d0 passed on 560 ps later
.subckt ser4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 dout vdd vss
T1 d0 vss y vss z0=50 td=560p
R1 y vss 50
E1 dout vss y vss 2
.ends ser4

.subckt qclk_buf ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss
R0 ck_in0 ck0 100
R1 ck_in1 ck1 100
R2 ck_in2 ck2 100
R3 ck_in3 ck3 100
R4 ck0 ckb0 100
R5 ck1 ckb1 100
R6 ck2 ckb2 100
R7 ck3 ckb3 100
.ends qclk_buf

* sampler input, 10 fF
.subckt sampler in ref clk q qb vdd vss mismatch=0
C1 in vss 10f
R1 ref vss 1k
R2 clk vss 1k
R3 q vss 1k
R4 qb vss 1k
.ends sampler

* strobe receiver inputs, 5 fF each
.subckt dqs_rx rdqs_t rdqs_c rd_en clk vdd vss mismatch=0
C1 rdqs_t vss 5f
C2 rdqs_c vss 5f
R1 rd_en vss 1k
R2 clk vss 1k
.ends dqs_rx

* read equaliser, 20 fF at the pad and a flat gain of 2 from pad less vref to its outputs
.subckt rx_ctle pad vref boost0 boost1 en outp outn vdd vss mismatch=0
C1 pad vss 20f
E1 outp vss pad vref 1
E2 outn vss vref pad 1
R1 boost0 vss 1k
R2 boost1 vss 1k
R3 en vss 1k
.ends rx_ctle
