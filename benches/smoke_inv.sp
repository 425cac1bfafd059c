smoke inverter chain
.include header.spice
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 10p 10p 10p 115p 250p)
Nn1 b a 0 0 nmos_rvt nfin=2
Np1 b a vdd vdd pmos_rvt nfin=2
Nn2 c b 0 0 nmos_rvt nfin=2
Np2 c b vdd vdd pmos_rvt nfin=2
.tran 0.5p 1n
.control
run
meas tran tpd trig v(a) val=0.35 rise=2 targ v(c) val=0.35 rise=2
let tpd_ps = tpd*1e12
echo "tpd_ps = $&tpd_ps"
.endc
.end
