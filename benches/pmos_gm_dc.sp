pmos_lvt gm/Id and gds/Id at the read equaliser's bias
.include header.spice

* the control block reads the bias (0.6 mA) and the drain level (0.12 V) as numbers
.param source_v=0.45 drain_v=0.12

* supplies and the shared source
Vdd vdd 0 {vdd}
Vsource s 0 {source_v}

* gate sweep group, one drain source each so that every current is read alone
Vgate g 0 0.1
Vd100 d100 0 {drain_v}
Vd150 d150 0 {drain_v}
Vd250 d250 0 {drain_v}
N100 d100 g s vdd pmos_lvt nfin=100 adej=100e-15 asej=100e-15 pdej=130e-7 psej=130e-7
N150 d150 g s vdd pmos_lvt nfin=150 adej=150e-15 asej=150e-15 pdej=195e-7 psej=195e-7
N250 d250 g s vdd pmos_lvt nfin=250 adej=250e-15 asej=250e-15 pdej=325e-7 psej=325e-7

* drain sweep group, each gate set to its own bias after the gate sweep
Vdrain dd 0 {drain_v}
Vg100 ga100 0 0.1
Vg150 ga150 0 0.1
Vg250 ga250 0 0.1
Vs100 dd da100 0
Vs150 dd da150 0
Vs250 dd da250 0
Na100 da100 ga100 s vdd pmos_lvt nfin=100 adej=100e-15 asej=100e-15 pdej=130e-7 psej=130e-7
Na150 da150 ga150 s vdd pmos_lvt nfin=150 adej=150e-15 asej=150e-15 pdej=195e-7 psej=195e-7
Na250 da250 ga250 s vdd pmos_lvt nfin=250 adej=250e-15 asej=250e-15 pdej=325e-7 psej=325e-7

.control
* sweep the gate and find where each device carries the bias current
dc Vgate 0.45 -0.2 -0.5m
let id100 = i(vd100)
let id150 = i(vd150)
let id250 = i(vd250)
let gm100 = abs(deriv(id100))
let gm150 = abs(deriv(id150))
let gm250 = abs(deriv(id250))
meas dc vg_100 find v(g) when id100=0.6m
meas dc vg_150 find v(g) when id150=0.6m
meas dc vg_250 find v(g) when id250=0.6m
meas dc gm_100 find gm100 when id100=0.6m
meas dc gm_150 find gm150 when id150=0.6m
meas dc gm_250 find gm250 when id250=0.6m

* report gm/Id at the bias
let gm_id_100 = gm_100/0.6m
let gm_id_150 = gm_150/0.6m
let gm_id_250 = gm_250/0.6m
echo "vgate_v_fins100 = $&vg_100"
echo "vgate_v_fins150 = $&vg_150"
echo "vgate_v_fins250 = $&vg_250"
echo "gm_id_fins100 = $&gm_id_100"
echo "gm_id_fins150 = $&gm_id_150"
echo "gm_id_fins250 = $&gm_id_250"

* hold each copy at its bias
alter Vg100 = $&vg_100
alter Vg150 = $&vg_150
alter Vg250 = $&vg_250

* read the device's own gm and gds at the bias as a check on the sweeps
op
let op_gm_id_100 = @na100[gm]/0.6m
let op_gm_id_150 = @na150[gm]/0.6m
let op_gm_id_250 = @na250[gm]/0.6m
let op_gds_id_100 = @na100[gds]/0.6m
let op_gds_id_150 = @na150[gds]/0.6m
let op_gds_id_250 = @na250[gds]/0.6m
echo "op_gm_id_fins100 = $&op_gm_id_100"
echo "op_gm_id_fins150 = $&op_gm_id_150"
echo "op_gm_id_fins250 = $&op_gm_id_250"
echo "op_gds_id_fins100 = $&op_gds_id_100"
echo "op_gds_id_fins150 = $&op_gds_id_150"
echo "op_gds_id_fins250 = $&op_gds_id_250"
let cgg_100 = @na100[cgg]*1e15
let cgg_150 = @na150[cgg]*1e15
let cgg_250 = @na250[cgg]*1e15
echo "cgg_ff_fins100 = $&cgg_100"
echo "cgg_ff_fins150 = $&cgg_150"
echo "cgg_ff_fins250 = $&cgg_250"

* sweep the drain about its working level
dc Vdrain 0.09 0.15 0.5m
let ia100 = -i(vs100)
let ia150 = -i(vs150)
let ia250 = -i(vs250)
let gds100 = abs(deriv(ia100))
let gds150 = abs(deriv(ia150))
let gds250 = abs(deriv(ia250))
meas dc id_100 find ia100 at=0.12
meas dc id_150 find ia150 at=0.12
meas dc id_250 find ia250 at=0.12
meas dc gds_100 find gds100 at=0.12
meas dc gds_150 find gds150 at=0.12
meas dc gds_250 find gds250 at=0.12

* report gds/Id at the bias, with the current found again as a check
let gds_id_100 = gds_100/id_100
let gds_id_150 = gds_150/id_150
let gds_id_250 = gds_250/id_250
let ma_100 = id_100*1e3
let ma_150 = id_150*1e3
let ma_250 = id_250*1e3
echo "id_ma_fins100 = $&ma_100"
echo "id_ma_fins150 = $&ma_150"
echo "id_ma_fins250 = $&ma_250"
echo "gds_id_fins100 = $&gds_id_100"
echo "gds_id_fins150 = $&gds_id_150"
echo "gds_id_fins250 = $&gds_id_250"
.endc
.end
