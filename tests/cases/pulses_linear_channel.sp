* Resistive stand-in channel for a known-answer test of dqslice/pulses.py
* Aggressor 1 couples 20 fF and aggressor 2 10 fF from its DRAM end to the controller pad.
.subckt channel_single c d
R1 c d 10
.ends channel_single

.subckt channel c_ag1 c_dq c_ag2 d_ag1 d_dq d_ag2
R1 c_dq d_dq 10
R2 c_ag1 d_ag1 10
R3 c_ag2 d_ag2 10
C1 d_ag1 c_dq 20f
C2 d_ag2 c_dq 10f
.ends channel
