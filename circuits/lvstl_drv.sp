* LVSTL DQ driver, 40 ohm
.subckt lvstl_drv dout oe pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vddq vss

* split dout into true and complement
Ninp doutb dout vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ small load on the serialiser
Ninn doutb dout vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches the pmos
Ntgn dout vdd douttg vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ pass gate sized to track the inverter delay
Ntgp dout vss douttg vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ other half of the pass gate

* pull-up enable, dout and oe
Nupap upb douttg vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ fan-out 3 into the enable buffer
Nupbp upb oe vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ as its pair
Nupan upb douttg upx vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ data on top of the stack
Nupbn upx oe vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ static oe at the bottom
Nupip up upb vdd vdd pmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ drives din of six legs, about 130 gate fins
Nupin up upb vss vss nmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ matches the pmos

* pull-down enable, not dout and oe
Ndnap dnb doutb vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ fan-out 3 into the enable buffer
Ndnbp dnb oe vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ as its pair
Ndnan dnb doutb dnx vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ data on top of the stack
Ndnbn dnx oe vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ static oe at the bottom
Ndnip dn dnb vdd vdd pmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ drives din of six legs, about 130 gate fins
Ndnin dn dnb vss vss nmos_rvt nfin=16 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ matches the pmos

* legs
Xpu1 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpu2 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpu3 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpu4 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpu5 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpu6 up pu0 pu1 pu2 pu3 pu4 pu5 pu6 pad vdd vddq vss leg_pu
Xpd1 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
Xpd2 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
Xpd3 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
Xpd4 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
Xpd5 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd
Xpd6 dn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss leg_pd

* wire load
Cdoutb doutb vss {0.15f*cap_scale*wire_scale}
Cdouttg douttg vss {0.15f*cap_scale*wire_scale}
Cupb upb vss {0.15f*cap_scale*wire_scale}
Cupx upx vss {0.15f*cap_scale*wire_scale}
Cup up vss {0.15f*cap_scale*wire_scale}
Cdnb dnb vss {0.15f*cap_scale*wire_scale}
Cdnx dnx vss {0.15f*cap_scale*wire_scale}
Cdn dn vss {0.15f*cap_scale*wire_scale}
.ends lvstl_drv
