* Sampler clock input as a strobe load
* Place identical loads with copies rather than an X-line m, because ngspice applies an X-line m
* to R and C but drops it on the BSIM-CMG devices.
.subckt sampler_clock_load clk vdd vss copies=1

* The inverter is the sampler's own, and clkb carries the gates of its tail and reset devices.
Nckp clkb clk vdd vdd pmos_lvt nfin=4 nf=10 adej=40e-15 asej=40e-15 pdej=52e-7 psej=52e-7 m={copies} $ as in sampler
Nckn clkb clk vss vss nmos_lvt nfin=4 nf=12 adej=48e-15 asej=48e-15 pdej=62.4e-7 psej=62.4e-7 m={copies} $ as in sampler
Ntail vdd clkb vdd vdd pmos_lvt nfin=4 nf=44 adej=176e-15 asej=176e-15 pdej=228.8e-7 psej=228.8e-7 m={copies} $ gate of the tail
Nreset vss clkb vss vss nmos_lvt nfin=4 nf=38 adej=152e-15 asej=152e-15 pdej=197.6e-7 psej=197.6e-7 m={copies} $ gates of the six reset devices, 152 fins
Cclkb clkb vss {0.15f*cap_scale*wire_scale} m={copies}
.ends sampler_clock_load
