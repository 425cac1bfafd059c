* LVSTL DQ driver and termination, 40 ohm
.subckt lvstl_drv dout oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vddq vss

* split dout into true and complement
Ninp doutb dout vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ small load on the serialiser
Ninn doutb dout vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the pmos
Ntgn dout vdd douttg vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ pass gate sized to track the inverter delay
Ntgp dout vss douttg vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ other half of the pass gate

* pull-up enable, dout and oe, skewed for a fast rise
Nupap upb douttg vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ weak, since a slow rise of upb only delays turn-off
Nupbp upb oe vdd vdd pmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ as its pair
Nupan upb douttg upx vss nmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ twice the pmos, so the pull-up turns on early
Nupbn upx oe vss vss nmos_rvt nfin=8 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7 $ static oe at the bottom, as the data nmos
Nupip up upb vdd vdd pmos_rvt nfin=20 adej=20e-15 asej=20e-15 pdej=26e-7 psej=26e-7 $ strong rise, since the source-follower pull-up is the slow pad edge
Nupin up upb vss vss nmos_rvt nfin=14 adej=14e-15 asej=14e-15 pdej=18.2e-7 psej=18.2e-7 $ weaker fall, to meet the pull-down turn-on

* pull-down enable, not dout and oe, or odt_en for the read termination, skewed for a fast fall
* odt_en must stay low while oe is high, because both banks would then conduct together.
Ndncp dny odt_en vdd vdd pmos_rvt nfin=32 adej=32e-15 asej=32e-15 pdej=41.6e-7 psej=41.6e-7 $ static, wide so the stack keeps the pair's rise
Ndnap dnb doutb dny vdd pmos_rvt nfin=10 adej=10e-15 asej=10e-15 pdej=13e-7 psej=13e-7 $ widened from 8 fins for the odt_en pmos in series, so the pull-down still turns off early
Ndnbp dnb oe dny vdd pmos_rvt nfin=10 adej=10e-15 asej=10e-15 pdej=13e-7 psej=13e-7 $ as its pair
Ndncn dnb odt_en vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static, only holds dnb low while oe is low
Ndnan dnb doutb dnx vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ weak, since a slow fall of dnb only delays turn-on
Ndnbn dnx oe vss vss nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=5.2e-7 psej=5.2e-7 $ static oe at the bottom, as the data nmos
Ndnip dn dnb vdd vdd pmos_rvt nfin=14 adej=14e-15 asej=14e-15 pdej=18.2e-7 psej=18.2e-7 $ weaker rise, to meet the pull-up turn-off
Ndnin dn dnb vss vss nmos_rvt nfin=20 adej=20e-15 asej=20e-15 pdej=26e-7 psej=26e-7 $ strong fall, so the pull-down lets go as the pull-up turns on

* shared segment gates
Xgu up pu0 pu1 pu2 pu3 pu4 pu5 pu6 gu0 gu1 gu2 gu3 gu4 gu5 gu6 vdd vss leg_gate
Xgd dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 gd0 gd1 gd2 gd3 gd4 gd5 gd6 vdd vss leg_gate

* legs
Xpu1 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpu2 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpu3 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpu4 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpu5 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpu6 gu0 gu1 gu2 gu3 gu4 gu5 gu6 pad vddq vss leg_pu
Xpd1 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd
Xpd2 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd
Xpd3 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd
Xpd4 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd
Xpd5 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd
Xpd6 gd0 gd1 gd2 gd3 gd4 gd5 gd6 pad vss leg_pd

* wire load
Cdoutb doutb vss {0.15f*cap_scale*wire_scale}
Cdouttg douttg vss {0.15f*cap_scale*wire_scale}
Cupb upb vss {0.15f*cap_scale*wire_scale}
Cupx upx vss {0.15f*cap_scale*wire_scale}
Cup up vss {0.15f*cap_scale*wire_scale}
Cdnb dnb vss {0.15f*cap_scale*wire_scale}
Cdnx dnx vss {0.15f*cap_scale*wire_scale}
Cdny dny vss {0.15f*cap_scale*wire_scale}
Cdn dn vss {0.15f*cap_scale*wire_scale}
Cgu0 gu0 vss {0.15f*cap_scale*wire_scale}
Cgu1 gu1 vss {0.15f*cap_scale*wire_scale}
Cgu2 gu2 vss {0.15f*cap_scale*wire_scale}
Cgu3 gu3 vss {0.15f*cap_scale*wire_scale}
Cgu4 gu4 vss {0.15f*cap_scale*wire_scale}
Cgu5 gu5 vss {0.15f*cap_scale*wire_scale}
Cgu6 gu6 vss {0.15f*cap_scale*wire_scale}
Cgd0 gd0 vss {0.15f*cap_scale*wire_scale}
Cgd1 gd1 vss {0.15f*cap_scale*wire_scale}
Cgd2 gd2 vss {0.15f*cap_scale*wire_scale}
Cgd3 gd3 vss {0.15f*cap_scale*wire_scale}
Cgd4 gd4 vss {0.15f*cap_scale*wire_scale}
Cgd5 gd5 vss {0.15f*cap_scale*wire_scale}
Cgd6 gd6 vss {0.15f*cap_scale*wire_scale}
.ends lvstl_drv
