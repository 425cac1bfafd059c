* read retimer
.subckt retimer_dff d ck q vdd vss

* derive local clock phases
Nckn_n ckn ck vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ one fin keeps the shared clock net light
Nckn_p ckn ck vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ one fin keeps the shared clock net light
Nckp_n ckp ckn vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives four gates only
Nckp_p ckp ckn vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives four gates only

* capture d in the master while ck is low
Nmt_n d ckn m vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nmt_p d ckp m vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nmi_n mb m vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave pass gate and keeper
Nmi_p mb m vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives the slave pass gate and keeper
Nmk_p1 mkp mb vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_p2 m ckn mkp vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_n2 m ckp mkn vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_n1 mkn mb vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate

* pass the master to q while ck is high
Nst_n mb ckp s vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nst_p mb ckn s vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nsi_n q s vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the next flop or buffer
Nsi_p q s vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ drives the next flop or buffer
Nsk_p1 skp q vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_p2 s ckp skp vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_n2 s ckn skn vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_n1 skn q vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate

* load each internal net
Cckn ckn vss {0.15f*cap_scale*wire_scale}
Cckp ckp vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cmkp mkp vss {0.15f*cap_scale*wire_scale}
Cmkn mkn vss {0.15f*cap_scale*wire_scale}
Cs s vss {0.15f*cap_scale*wire_scale}
Cskp skp vss {0.15f*cap_scale*wire_scale}
Cskn skn vss {0.15f*cap_scale*wire_scale}
.ends retimer_dff

* Flop with asynchronous clear while rd_en is low. Both latches are cleared
* (master NAND, slave NOR), so the state is forced whatever the clock level.
.subckt retimer_dffr d ck rd_en rst q vdd vss

* derive local clock phases
Nckn_n ckn ck vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ one fin keeps the strobe spine light
Nckn_p ckn ck vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ one fin keeps the strobe spine light
Nckp_n ckp ckn vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives four gates only
Nckp_p ckp ckn vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ drives four gates only

* capture d in the master while ck is low, clear it while rd_en is low
Nmt_n d ckn m vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nmt_p d ckp m vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nmi_p mb m vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ NAND pull-up, single device per input
Nmr_p mb rd_en vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ NAND pull-up, single device per input
Nmi_n mb m mx vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ doubled for the two-high stack
Nmr_n mx rd_en vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ doubled for the two-high stack
Nmk_p1 mkp mb vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_p2 m ckn mkp vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_n2 m ckp mkn vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nmk_n1 mkn mb vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate

* pass the master to q while ck is high, clear q while rst is high
Nst_n mb ckp s vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nst_p mb ckn s vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ pass gate into one small node
Nsi_p q s sy vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ NOR stack sized to drive three gates
Nsr_p sy rst vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ NOR stack sized to drive three gates
Nsi_n q s vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ NOR pull-down, drives three gates
Nsr_n q rst vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clear only, no speed needed
Nsk_p1 skp q vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_p2 s ckp skp vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_n2 s ckn skn vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate
Nsk_n1 skn q vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ clocked keeper, never fights the pass gate

* load each internal net
Cckn ckn vss {0.15f*cap_scale*wire_scale}
Cckp ckp vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cmx mx vss {0.15f*cap_scale*wire_scale}
Cmkp mkp vss {0.15f*cap_scale*wire_scale}
Cmkn mkn vss {0.15f*cap_scale*wire_scale}
Cs s vss {0.15f*cap_scale*wire_scale}
Csy sy vss {0.15f*cap_scale*wire_scale}
Cskp skp vss {0.15f*cap_scale*wire_scale}
Cskn skn vss {0.15f*cap_scale*wire_scale}
.ends retimer_dffr

* Each strobe phase has its own divider, div_e on clk_e and div_o on clk_o,
* and rd_en low clears both at any clock level. rd_en rises in the static
* preamble (clk_e low, clk_o high), so div_e toggles first and div_o a
* quarter period later, with no path between the two dividers. A deck can
* start them either way with .ic v(X.div_e)=0 or {vdd}, and v(X.div_o)
* likewise, on a .tran with uic because the operating point fails with .ic
* here.
.subckt retimer q_e q_o clk_e clk_o rd_en rdata0 rdata1 rdata2 rdata3 rclk vdd vss

* invert rd_en for the clear
Nrst_n rst rd_en vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static level, two clear inputs
Nrst_p rst rd_en vdd vdd pmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static level, two clear inputs

* divide clk_e by two
Xdiv_e div_e_b clk_e rd_en rst div_e vdd vss retimer_dffr
Ndeb_n div_e_b div_e vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ toggle input, one flop clock and a buffer
Ndeb_p div_e_b div_e vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ toggle input, one flop clock and a buffer
Ndec_n div_e_ck div_e_b vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ two flop clocks and the rclk buffer
Ndec_p div_e_ck div_e_b vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ two flop clocks and the rclk buffer
Ndel_n div_e_l div_e vss vss nmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ four launch flop clocks
Ndel_p div_e_l div_e vdd vdd pmos_rvt nfin=3 adej=3e-15 asej=3e-15 pdej=3.9e-7 psej=3.9e-7 $ four launch flop clocks

* divide clk_o by two
Xdiv_o div_o_b clk_o rd_en rst div_o vdd vss retimer_dffr
Ndob_n div_o_b div_o vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ toggle input, two flop clocks and a buffer
Ndob_p div_o_b div_o vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ toggle input, two flop clocks and a buffer
Ndoc_n div_o_ck div_o_b vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches div_e_ck, so both samplers are captured alike
Ndoc_p div_o_ck div_o_b vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ matches div_e_ck, so both samplers are captured alike

* capture the even sampler, bits 0 and 2, on the odd divider
Xe0 q_e div_o_ck e0 vdd vss retimer_dff
Xe2 q_e div_o_b e2 vdd vss retimer_dff
Xe0d e0 div_o_b e0d vdd vss retimer_dff

* capture the odd sampler, bits 1 and 3, on the even divider
Xo1 q_o div_e_b o1 vdd vss retimer_dff
Xo3 q_o div_e_ck o3 vdd vss retimer_dff
Xo1d o1 div_e_ck o1d vdd vss retimer_dff

* launch the nibble together on div_e falling
* Each launch input then settles at least a strobe period before the edge and
* holds half a period after it.
Xr0 e0d div_e_l r0 vdd vss retimer_dff
Xr1 o1d div_e_l r1 vdd vss retimer_dff
Xr2 e2 div_e_l r2 vdd vss retimer_dff
Xr3 o3 div_e_l r3 vdd vss retimer_dff

* drive the nibble to the logic edge
Nb0_n r0b r0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nb0_p r0b r0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nd0_n rdata0 r0b vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nd0_p rdata0 r0b vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nb1_n r1b r1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nb1_p r1b r1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nd1_n rdata1 r1b vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nd1_p rdata1 r1b vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nb2_n r2b r2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nb2_p r2b r2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nd2_n rdata2 r2b vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nd2_p rdata2 r2b vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nb3_n r3b r3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nb3_p r3b r3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nd3_n rdata3 r3b vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps
Nd3_p rdata3 r3b vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ 10 fF of wire and flop in about 20 ps

* drive rclk, in phase with div_e
* rclk rises half a period after the nibble changes. It rises first on the
* first clk_e edge after rd_en, and the nibble that starts with that edge's bit
* is presented at the third rise.
Nck_n rclk_b div_e_ck vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nck_p rclk_b div_e_ck vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ taper into the output stage
Nckd_n rclk rclk_b vss vss nmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ same drive as the data, so the edges track
Nckd_p rclk rclk_b vdd vdd pmos_rvt nfin=6 adej=6e-15 asej=6e-15 pdej=7.8e-7 psej=7.8e-7 $ same drive as the data, so the edges track

* load each internal net
Crst rst vss {0.15f*cap_scale*wire_scale}
Cdiv_e div_e vss {0.15f*cap_scale*wire_scale}
Cdiv_e_b div_e_b vss {0.15f*cap_scale*wire_scale}
Cdiv_e_ck div_e_ck vss {0.15f*cap_scale*wire_scale}
Cdiv_e_l div_e_l vss {0.15f*cap_scale*wire_scale}
Cdiv_o div_o vss {0.15f*cap_scale*wire_scale}
Cdiv_o_b div_o_b vss {0.15f*cap_scale*wire_scale}
Cdiv_o_ck div_o_ck vss {0.15f*cap_scale*wire_scale}
Ce0 e0 vss {0.15f*cap_scale*wire_scale}
Ce2 e2 vss {0.15f*cap_scale*wire_scale}
Ce0d e0d vss {0.15f*cap_scale*wire_scale}
Co1 o1 vss {0.15f*cap_scale*wire_scale}
Co3 o3 vss {0.15f*cap_scale*wire_scale}
Co1d o1d vss {0.15f*cap_scale*wire_scale}
Cr0 r0 vss {0.15f*cap_scale*wire_scale}
Cr1 r1 vss {0.15f*cap_scale*wire_scale}
Cr2 r2 vss {0.15f*cap_scale*wire_scale}
Cr3 r3 vss {0.15f*cap_scale*wire_scale}
Cr0b r0b vss {0.15f*cap_scale*wire_scale}
Cr1b r1b vss {0.15f*cap_scale*wire_scale}
Cr2b r2b vss {0.15f*cap_scale*wire_scale}
Cr3b r3b vss {0.15f*cap_scale*wire_scale}
Crclk_b rclk_b vss {0.15f*cap_scale*wire_scale}
.ends retimer
