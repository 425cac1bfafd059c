* Leg stand-ins with known answers, for the real driver and termination above them
* Six legs in parallel are a conductance of code/(40 ohm x knee), so 40 ohm falls at code = knee.
* The pull-up knee is 61.3 (code 61 is nearest) and the pull-down knee 33.6 (code 34 is nearest).

.subckt leg_gate din code0 code1 code2 code3 code4 code5 code6 g0 g1 g2 g3 g4 g5 g6 vdd vss
Bg0 g0 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code0) - 0.35)
Bg1 g1 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code1) - 0.35)
Bg2 g2 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code2) - 0.35)
Bg3 g3 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code3) - 0.35)
Bg4 g4 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code4) - 0.35)
Bg5 g5 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code5) - 0.35)
Bg6 g6 vss V = v(vdd) * u(v(din) - 0.35) * u(v(code6) - 0.35)
.ends leg_gate

.subckt leg_pu g0 g1 g2 g3 g4 g5 g6 pad vddq vss
Bleg vddq pad I = (v(vddq) - v(pad)) * (u(v(g0) - 0.35) + 2*u(v(g1) - 0.35) + 4*u(v(g2) - 0.35) + 8*u(v(g3) - 0.35) + 16*u(v(g4) - 0.35) + 32*u(v(g5) - 0.35) + 64*u(v(g6) - 0.35)) / (240 * 61.3)
.ends leg_pu

.subckt leg_pd g0 g1 g2 g3 g4 g5 g6 pad vss
Bleg pad vss I = v(pad) * (u(v(g0) - 0.35) + 2*u(v(g1) - 0.35) + 4*u(v(g2) - 0.35) + 8*u(v(g3) - 0.35) + 16*u(v(g4) - 0.35) + 32*u(v(g5) - 0.35) + 64*u(v(g6) - 0.35)) / (240 * 33.6)
.ends leg_pd
