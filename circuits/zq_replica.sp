* ZQ replica legs and comparison level
.subckt zq_replica pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 mode zq_pin cmp_in ref vdd vddq vss

* segment gates, held on
Xgpd vdd pd0 pd1 pd2 pd3 pd4 pd5 pd6 gd0 gd1 gd2 gd3 gd4 gd5 gd6 vdd vss leg_gate
Xgpu vdd pu0 pu1 pu2 pu3 pu4 pu5 pu6 gu0 gu1 gu2 gu3 gu4 gu5 gu6 vdd vss leg_gate

* pull-down against the external reference on zq_pin
Xpdz gd0 gd1 gd2 gd3 gd4 gd5 gd6 zq_pin vss leg_pd

* pull-up against a second pull-down
Xpu gu0 gu1 gu2 gu3 gu4 gu5 gu6 pu_node vddq vss leg_pu
Xpdr gd0 gd1 gd2 gd3 gd4 gd5 gd6 pu_node vss leg_pd

* invert mode
Nmip modeb mode vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static select, minimum size
Nmin modeb mode vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static select, minimum size

* select the node, zq_pin while mode is low, pu_node while it is high
Nszn zq_pin modeb cmp_in vss nmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ a few hundred ohm against the 0.3 pF comparator input
Nszp zq_pin mode cmp_in vdd pmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ weak at 0.25 V, keeps the select symmetric for kickback
Nsun pu_node mode cmp_in vss nmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ matches Nszn
Nsup pu_node modeb cmp_in vdd pmos_lvt nfin=4 nf=4 adej=16e-15 asej=16e-15 pdej=20.8e-7 psej=20.8e-7 $ matches Nszp

* vddq/2 divider
Rtop vddq ref {4k*res_scale} $ 62 uA from vddq, 2 kohm at ref against the 0.35 pF comparator input
Rbot ref vss {4k*res_scale} $ matches Rtop, so the ratio holds at every res_scale

* wire load
Cgd0 gd0 vss {0.15f*cap_scale*wire_scale}
Cgd1 gd1 vss {0.15f*cap_scale*wire_scale}
Cgd2 gd2 vss {0.15f*cap_scale*wire_scale}
Cgd3 gd3 vss {0.15f*cap_scale*wire_scale}
Cgd4 gd4 vss {0.15f*cap_scale*wire_scale}
Cgd5 gd5 vss {0.15f*cap_scale*wire_scale}
Cgd6 gd6 vss {0.15f*cap_scale*wire_scale}
Cgu0 gu0 vss {0.15f*cap_scale*wire_scale}
Cgu1 gu1 vss {0.15f*cap_scale*wire_scale}
Cgu2 gu2 vss {0.15f*cap_scale*wire_scale}
Cgu3 gu3 vss {0.15f*cap_scale*wire_scale}
Cgu4 gu4 vss {0.15f*cap_scale*wire_scale}
Cgu5 gu5 vss {0.15f*cap_scale*wire_scale}
Cgu6 gu6 vss {0.15f*cap_scale*wire_scale}
Cpu pu_node vss {0.15f*cap_scale*wire_scale}
Cmodeb modeb vss {0.15f*cap_scale*wire_scale}
.ends zq_replica
