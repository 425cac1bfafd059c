* Read VREF DAC, resistor string and tap tree
.subckt vref_dac code0 code1 code2 code3 code4 code5 code6 vref vdd vddq vss

* string from 0.1 to 0.4 vddq, 127 unit steps, about 120 uA
* The string's Thevenin resistance sets about half of the settling time, which is why the
* units are only 10 ohm.
Rbot vss tap0 {423.35*res_scale}
Ru0 tap0 tap1 {10*res_scale}
Ru1 tap1 tap2 {10*res_scale}
Ru2 tap2 tap3 {10*res_scale}
Ru3 tap3 tap4 {10*res_scale}
Ru4 tap4 tap5 {10*res_scale}
Ru5 tap5 tap6 {10*res_scale}
Ru6 tap6 tap7 {10*res_scale}
Ru7 tap7 tap8 {10*res_scale}
Ru8 tap8 tap9 {10*res_scale}
Ru9 tap9 tap10 {10*res_scale}
Ru10 tap10 tap11 {10*res_scale}
Ru11 tap11 tap12 {10*res_scale}
Ru12 tap12 tap13 {10*res_scale}
Ru13 tap13 tap14 {10*res_scale}
Ru14 tap14 tap15 {10*res_scale}
Ru15 tap15 tap16 {10*res_scale}
Ru16 tap16 tap17 {10*res_scale}
Ru17 tap17 tap18 {10*res_scale}
Ru18 tap18 tap19 {10*res_scale}
Ru19 tap19 tap20 {10*res_scale}
Ru20 tap20 tap21 {10*res_scale}
Ru21 tap21 tap22 {10*res_scale}
Ru22 tap22 tap23 {10*res_scale}
Ru23 tap23 tap24 {10*res_scale}
Ru24 tap24 tap25 {10*res_scale}
Ru25 tap25 tap26 {10*res_scale}
Ru26 tap26 tap27 {10*res_scale}
Ru27 tap27 tap28 {10*res_scale}
Ru28 tap28 tap29 {10*res_scale}
Ru29 tap29 tap30 {10*res_scale}
Ru30 tap30 tap31 {10*res_scale}
Ru31 tap31 tap32 {10*res_scale}
Ru32 tap32 tap33 {10*res_scale}
Ru33 tap33 tap34 {10*res_scale}
Ru34 tap34 tap35 {10*res_scale}
Ru35 tap35 tap36 {10*res_scale}
Ru36 tap36 tap37 {10*res_scale}
Ru37 tap37 tap38 {10*res_scale}
Ru38 tap38 tap39 {10*res_scale}
Ru39 tap39 tap40 {10*res_scale}
Ru40 tap40 tap41 {10*res_scale}
Ru41 tap41 tap42 {10*res_scale}
Ru42 tap42 tap43 {10*res_scale}
Ru43 tap43 tap44 {10*res_scale}
Ru44 tap44 tap45 {10*res_scale}
Ru45 tap45 tap46 {10*res_scale}
Ru46 tap46 tap47 {10*res_scale}
Ru47 tap47 tap48 {10*res_scale}
Ru48 tap48 tap49 {10*res_scale}
Ru49 tap49 tap50 {10*res_scale}
Ru50 tap50 tap51 {10*res_scale}
Ru51 tap51 tap52 {10*res_scale}
Ru52 tap52 tap53 {10*res_scale}
Ru53 tap53 tap54 {10*res_scale}
Ru54 tap54 tap55 {10*res_scale}
Ru55 tap55 tap56 {10*res_scale}
Ru56 tap56 tap57 {10*res_scale}
Ru57 tap57 tap58 {10*res_scale}
Ru58 tap58 tap59 {10*res_scale}
Ru59 tap59 tap60 {10*res_scale}
Ru60 tap60 tap61 {10*res_scale}
Ru61 tap61 tap62 {10*res_scale}
Ru62 tap62 tap63 {10*res_scale}
Ru63 tap63 tap64 {10*res_scale}
Ru64 tap64 tap65 {10*res_scale}
Ru65 tap65 tap66 {10*res_scale}
Ru66 tap66 tap67 {10*res_scale}
Ru67 tap67 tap68 {10*res_scale}
Ru68 tap68 tap69 {10*res_scale}
Ru69 tap69 tap70 {10*res_scale}
Ru70 tap70 tap71 {10*res_scale}
Ru71 tap71 tap72 {10*res_scale}
Ru72 tap72 tap73 {10*res_scale}
Ru73 tap73 tap74 {10*res_scale}
Ru74 tap74 tap75 {10*res_scale}
Ru75 tap75 tap76 {10*res_scale}
Ru76 tap76 tap77 {10*res_scale}
Ru77 tap77 tap78 {10*res_scale}
Ru78 tap78 tap79 {10*res_scale}
Ru79 tap79 tap80 {10*res_scale}
Ru80 tap80 tap81 {10*res_scale}
Ru81 tap81 tap82 {10*res_scale}
Ru82 tap82 tap83 {10*res_scale}
Ru83 tap83 tap84 {10*res_scale}
Ru84 tap84 tap85 {10*res_scale}
Ru85 tap85 tap86 {10*res_scale}
Ru86 tap86 tap87 {10*res_scale}
Ru87 tap87 tap88 {10*res_scale}
Ru88 tap88 tap89 {10*res_scale}
Ru89 tap89 tap90 {10*res_scale}
Ru90 tap90 tap91 {10*res_scale}
Ru91 tap91 tap92 {10*res_scale}
Ru92 tap92 tap93 {10*res_scale}
Ru93 tap93 tap94 {10*res_scale}
Ru94 tap94 tap95 {10*res_scale}
Ru95 tap95 tap96 {10*res_scale}
Ru96 tap96 tap97 {10*res_scale}
Ru97 tap97 tap98 {10*res_scale}
Ru98 tap98 tap99 {10*res_scale}
Ru99 tap99 tap100 {10*res_scale}
Ru100 tap100 tap101 {10*res_scale}
Ru101 tap101 tap102 {10*res_scale}
Ru102 tap102 tap103 {10*res_scale}
Ru103 tap103 tap104 {10*res_scale}
Ru104 tap104 tap105 {10*res_scale}
Ru105 tap105 tap106 {10*res_scale}
Ru106 tap106 tap107 {10*res_scale}
Ru107 tap107 tap108 {10*res_scale}
Ru108 tap108 tap109 {10*res_scale}
Ru109 tap109 tap110 {10*res_scale}
Ru110 tap110 tap111 {10*res_scale}
Ru111 tap111 tap112 {10*res_scale}
Ru112 tap112 tap113 {10*res_scale}
Ru113 tap113 tap114 {10*res_scale}
Ru114 tap114 tap115 {10*res_scale}
Ru115 tap115 tap116 {10*res_scale}
Ru116 tap116 tap117 {10*res_scale}
Ru117 tap117 tap118 {10*res_scale}
Ru118 tap118 tap119 {10*res_scale}
Ru119 tap119 tap120 {10*res_scale}
Ru120 tap120 tap121 {10*res_scale}
Ru121 tap121 tap122 {10*res_scale}
Ru122 tap122 tap123 {10*res_scale}
Ru123 tap123 tap124 {10*res_scale}
Ru124 tap124 tap125 {10*res_scale}
Ru125 tap125 tap126 {10*res_scale}
Ru126 tap126 tap127 {10*res_scale}
Rtop tap127 vddq {2540*res_scale}

* invert code bits
Ninvp0 codeb0 code0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn0 codeb0 code0 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp1 codeb1 code1 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn1 codeb1 code1 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp2 codeb2 code2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn2 codeb2 code2 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp3 codeb3 code3 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn3 codeb3 code3 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp4 codeb4 code4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn4 codeb4 code4 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp5 codeb5 code5 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn5 codeb5 code5 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvp6 codeb6 code6 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed
Ninvn6 codeb6 code6 vss vss nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ static select, speed not needed

* decode bit pairs one-hot with NOR gates
Nd01p0a selx01_0 code0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01p0b sel01_0 code1 selx01_0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01n0a sel01_0 code0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01n0b sel01_0 code1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01p1a selx01_1 codeb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01p1b sel01_1 code1 selx01_1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01n1a sel01_1 codeb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01n1b sel01_1 code1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01p2a selx01_2 code0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01p2b sel01_2 codeb1 selx01_2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01n2a sel01_2 code0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01n2b sel01_2 codeb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01p3a selx01_3 codeb0 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01p3b sel01_3 codeb1 selx01_3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd01n3a sel01_3 codeb0 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd01n3b sel01_3 codeb1 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23p0a selx23_0 code2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23p0b sel23_0 code3 selx23_0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23n0a sel23_0 code2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23n0b sel23_0 code3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23p1a selx23_1 codeb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23p1b sel23_1 code3 selx23_1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23n1a sel23_1 codeb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23n1b sel23_1 code3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23p2a selx23_2 code2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23p2b sel23_2 codeb3 selx23_2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23n2a sel23_2 code2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23n2b sel23_2 codeb3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23p3a selx23_3 codeb2 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23p3b sel23_3 codeb3 selx23_3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd23n3a sel23_3 codeb2 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd23n3b sel23_3 codeb3 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45p0a selx45_0 code4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45p0b sel45_0 code5 selx45_0 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45n0a sel45_0 code4 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45n0b sel45_0 code5 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45p1a selx45_1 codeb4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45p1b sel45_1 code5 selx45_1 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45n1a sel45_1 codeb4 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45n1b sel45_1 code5 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45p2a selx45_2 code4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45p2b sel45_2 codeb5 selx45_2 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45n2a sel45_2 code4 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45n2b sel45_2 codeb5 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45p3a selx45_3 codeb4 vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45p3b sel45_3 codeb5 selx45_3 vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7 $ series pair, static
Nd45n3a sel45_3 codeb4 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static
Nd45n3b sel45_3 codeb5 vss vss nmos_rvt nfin=1 adej=1e-15 asej=1e-15 pdej=1.3e-7 psej=1.3e-7 $ static

* tap switches, NMOS only because every tap sits below 0.22 V
Ns1_0 node1_0 sel01_0 tap0 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_1 node1_0 sel01_1 tap1 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_2 node1_0 sel01_2 tap2 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_3 node1_0 sel01_3 tap3 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_4 node1_1 sel01_0 tap4 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_5 node1_1 sel01_1 tap5 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_6 node1_1 sel01_2 tap6 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_7 node1_1 sel01_3 tap7 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_8 node1_2 sel01_0 tap8 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_9 node1_2 sel01_1 tap9 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_10 node1_2 sel01_2 tap10 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_11 node1_2 sel01_3 tap11 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_12 node1_3 sel01_0 tap12 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_13 node1_3 sel01_1 tap13 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_14 node1_3 sel01_2 tap14 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_15 node1_3 sel01_3 tap15 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_16 node1_4 sel01_0 tap16 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_17 node1_4 sel01_1 tap17 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_18 node1_4 sel01_2 tap18 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_19 node1_4 sel01_3 tap19 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_20 node1_5 sel01_0 tap20 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_21 node1_5 sel01_1 tap21 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_22 node1_5 sel01_2 tap22 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_23 node1_5 sel01_3 tap23 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_24 node1_6 sel01_0 tap24 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_25 node1_6 sel01_1 tap25 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_26 node1_6 sel01_2 tap26 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_27 node1_6 sel01_3 tap27 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_28 node1_7 sel01_0 tap28 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_29 node1_7 sel01_1 tap29 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_30 node1_7 sel01_2 tap30 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_31 node1_7 sel01_3 tap31 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_32 node1_8 sel01_0 tap32 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_33 node1_8 sel01_1 tap33 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_34 node1_8 sel01_2 tap34 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_35 node1_8 sel01_3 tap35 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_36 node1_9 sel01_0 tap36 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_37 node1_9 sel01_1 tap37 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_38 node1_9 sel01_2 tap38 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_39 node1_9 sel01_3 tap39 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_40 node1_10 sel01_0 tap40 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_41 node1_10 sel01_1 tap41 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_42 node1_10 sel01_2 tap42 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_43 node1_10 sel01_3 tap43 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_44 node1_11 sel01_0 tap44 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_45 node1_11 sel01_1 tap45 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_46 node1_11 sel01_2 tap46 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_47 node1_11 sel01_3 tap47 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_48 node1_12 sel01_0 tap48 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_49 node1_12 sel01_1 tap49 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_50 node1_12 sel01_2 tap50 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_51 node1_12 sel01_3 tap51 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_52 node1_13 sel01_0 tap52 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_53 node1_13 sel01_1 tap53 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_54 node1_13 sel01_2 tap54 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_55 node1_13 sel01_3 tap55 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_56 node1_14 sel01_0 tap56 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_57 node1_14 sel01_1 tap57 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_58 node1_14 sel01_2 tap58 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_59 node1_14 sel01_3 tap59 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_60 node1_15 sel01_0 tap60 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_61 node1_15 sel01_1 tap61 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_62 node1_15 sel01_2 tap62 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_63 node1_15 sel01_3 tap63 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_64 node1_16 sel01_0 tap64 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_65 node1_16 sel01_1 tap65 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_66 node1_16 sel01_2 tap66 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_67 node1_16 sel01_3 tap67 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_68 node1_17 sel01_0 tap68 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_69 node1_17 sel01_1 tap69 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_70 node1_17 sel01_2 tap70 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_71 node1_17 sel01_3 tap71 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_72 node1_18 sel01_0 tap72 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_73 node1_18 sel01_1 tap73 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_74 node1_18 sel01_2 tap74 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_75 node1_18 sel01_3 tap75 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_76 node1_19 sel01_0 tap76 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_77 node1_19 sel01_1 tap77 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_78 node1_19 sel01_2 tap78 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_79 node1_19 sel01_3 tap79 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_80 node1_20 sel01_0 tap80 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_81 node1_20 sel01_1 tap81 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_82 node1_20 sel01_2 tap82 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_83 node1_20 sel01_3 tap83 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_84 node1_21 sel01_0 tap84 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_85 node1_21 sel01_1 tap85 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_86 node1_21 sel01_2 tap86 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_87 node1_21 sel01_3 tap87 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_88 node1_22 sel01_0 tap88 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_89 node1_22 sel01_1 tap89 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_90 node1_22 sel01_2 tap90 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_91 node1_22 sel01_3 tap91 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_92 node1_23 sel01_0 tap92 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_93 node1_23 sel01_1 tap93 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_94 node1_23 sel01_2 tap94 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_95 node1_23 sel01_3 tap95 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_96 node1_24 sel01_0 tap96 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_97 node1_24 sel01_1 tap97 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_98 node1_24 sel01_2 tap98 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_99 node1_24 sel01_3 tap99 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_100 node1_25 sel01_0 tap100 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_101 node1_25 sel01_1 tap101 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_102 node1_25 sel01_2 tap102 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_103 node1_25 sel01_3 tap103 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_104 node1_26 sel01_0 tap104 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_105 node1_26 sel01_1 tap105 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_106 node1_26 sel01_2 tap106 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_107 node1_26 sel01_3 tap107 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_108 node1_27 sel01_0 tap108 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_109 node1_27 sel01_1 tap109 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_110 node1_27 sel01_2 tap110 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_111 node1_27 sel01_3 tap111 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_112 node1_28 sel01_0 tap112 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_113 node1_28 sel01_1 tap113 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_114 node1_28 sel01_2 tap114 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_115 node1_28 sel01_3 tap115 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_116 node1_29 sel01_0 tap116 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_117 node1_29 sel01_1 tap117 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_118 node1_29 sel01_2 tap118 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_119 node1_29 sel01_3 tap119 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_120 node1_30 sel01_0 tap120 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_121 node1_30 sel01_1 tap121 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_122 node1_30 sel01_2 tap122 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_123 node1_30 sel01_3 tap123 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_124 node1_31 sel01_0 tap124 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_125 node1_31 sel01_1 tap125 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_126 node1_31 sel01_2 tap126 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string
Ns1_127 node1_31 sel01_3 tap127 vss nmos_rvt nfin=4 nf=8 adej=3.2e-14 asej=3.2e-14 pdej=4.16e-06 psej=4.16e-06 $ 32 fins, the four levels together about as strong as the string

* second level
Ns2_0 node2_0 sel23_0 node1_0 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_1 node2_0 sel23_1 node1_1 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_2 node2_0 sel23_2 node1_2 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_3 node2_0 sel23_3 node1_3 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_4 node2_1 sel23_0 node1_4 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_5 node2_1 sel23_1 node1_5 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_6 node2_1 sel23_2 node1_6 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_7 node2_1 sel23_3 node1_7 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_8 node2_2 sel23_0 node1_8 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_9 node2_2 sel23_1 node1_9 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_10 node2_2 sel23_2 node1_10 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_11 node2_2 sel23_3 node1_11 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_12 node2_3 sel23_0 node1_12 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_13 node2_3 sel23_1 node1_13 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_14 node2_3 sel23_2 node1_14 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_15 node2_3 sel23_3 node1_15 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_16 node2_4 sel23_0 node1_16 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_17 node2_4 sel23_1 node1_17 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_18 node2_4 sel23_2 node1_18 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_19 node2_4 sel23_3 node1_19 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_20 node2_5 sel23_0 node1_20 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_21 node2_5 sel23_1 node1_21 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_22 node2_5 sel23_2 node1_22 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_23 node2_5 sel23_3 node1_23 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_24 node2_6 sel23_0 node1_24 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_25 node2_6 sel23_1 node1_25 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_26 node2_6 sel23_2 node1_26 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_27 node2_6 sel23_3 node1_27 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_28 node2_7 sel23_0 node1_28 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_29 node2_7 sel23_1 node1_29 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_30 node2_7 sel23_2 node1_30 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance
Ns2_31 node2_7 sel23_3 node1_31 vss nmos_rvt nfin=4 nf=16 adej=6.4e-14 asej=6.4e-14 pdej=8.32e-06 psej=8.32e-06 $ half the first level resistance

* third level
Ns3_0 node3_0 sel45_0 node2_0 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_1 node3_0 sel45_1 node2_1 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_2 node3_0 sel45_2 node2_2 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_3 node3_0 sel45_3 node2_3 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_4 node3_1 sel45_0 node2_4 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_5 node3_1 sel45_1 node2_5 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_6 node3_1 sel45_2 node2_6 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide
Ns3_7 node3_1 sel45_3 node2_7 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ few devices, so wide

* last level on code6
Ns4_0 vref_hold codeb6 node3_0 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ matches the third level
Ns4_1 vref_hold code6 node3_1 vss nmos_rvt nfin=4 nf=32 adej=1.28e-13 asej=1.28e-13 pdej=1.664e-05 psej=1.664e-05 $ matches the third level

* hold vref against sampler kickback
* Every evaluation and reset kicks in and ref with about the same charge. Build vref like
* the pad (about 400 fF behind 20 ohm), so both inputs move together inside the aperture.
Cdecap vref_hold vss {1p*cap_scale} $ holds the level between kicks, settling stays in budget
Riso vref_hold vref {20*res_scale} $ termination and channel in parallel at the pad
Clocal vref vss {372f*cap_scale} $ pad and driver, which also terminates, less the 15 um wire and the sampler gates

* local wire load
Cw0 tap0 vss {0.15f*cap_scale*wire_scale}
Cw1 tap1 vss {0.15f*cap_scale*wire_scale}
Cw2 tap2 vss {0.15f*cap_scale*wire_scale}
Cw3 tap3 vss {0.15f*cap_scale*wire_scale}
Cw4 tap4 vss {0.15f*cap_scale*wire_scale}
Cw5 tap5 vss {0.15f*cap_scale*wire_scale}
Cw6 tap6 vss {0.15f*cap_scale*wire_scale}
Cw7 tap7 vss {0.15f*cap_scale*wire_scale}
Cw8 tap8 vss {0.15f*cap_scale*wire_scale}
Cw9 tap9 vss {0.15f*cap_scale*wire_scale}
Cw10 tap10 vss {0.15f*cap_scale*wire_scale}
Cw11 tap11 vss {0.15f*cap_scale*wire_scale}
Cw12 tap12 vss {0.15f*cap_scale*wire_scale}
Cw13 tap13 vss {0.15f*cap_scale*wire_scale}
Cw14 tap14 vss {0.15f*cap_scale*wire_scale}
Cw15 tap15 vss {0.15f*cap_scale*wire_scale}
Cw16 tap16 vss {0.15f*cap_scale*wire_scale}
Cw17 tap17 vss {0.15f*cap_scale*wire_scale}
Cw18 tap18 vss {0.15f*cap_scale*wire_scale}
Cw19 tap19 vss {0.15f*cap_scale*wire_scale}
Cw20 tap20 vss {0.15f*cap_scale*wire_scale}
Cw21 tap21 vss {0.15f*cap_scale*wire_scale}
Cw22 tap22 vss {0.15f*cap_scale*wire_scale}
Cw23 tap23 vss {0.15f*cap_scale*wire_scale}
Cw24 tap24 vss {0.15f*cap_scale*wire_scale}
Cw25 tap25 vss {0.15f*cap_scale*wire_scale}
Cw26 tap26 vss {0.15f*cap_scale*wire_scale}
Cw27 tap27 vss {0.15f*cap_scale*wire_scale}
Cw28 tap28 vss {0.15f*cap_scale*wire_scale}
Cw29 tap29 vss {0.15f*cap_scale*wire_scale}
Cw30 tap30 vss {0.15f*cap_scale*wire_scale}
Cw31 tap31 vss {0.15f*cap_scale*wire_scale}
Cw32 tap32 vss {0.15f*cap_scale*wire_scale}
Cw33 tap33 vss {0.15f*cap_scale*wire_scale}
Cw34 tap34 vss {0.15f*cap_scale*wire_scale}
Cw35 tap35 vss {0.15f*cap_scale*wire_scale}
Cw36 tap36 vss {0.15f*cap_scale*wire_scale}
Cw37 tap37 vss {0.15f*cap_scale*wire_scale}
Cw38 tap38 vss {0.15f*cap_scale*wire_scale}
Cw39 tap39 vss {0.15f*cap_scale*wire_scale}
Cw40 tap40 vss {0.15f*cap_scale*wire_scale}
Cw41 tap41 vss {0.15f*cap_scale*wire_scale}
Cw42 tap42 vss {0.15f*cap_scale*wire_scale}
Cw43 tap43 vss {0.15f*cap_scale*wire_scale}
Cw44 tap44 vss {0.15f*cap_scale*wire_scale}
Cw45 tap45 vss {0.15f*cap_scale*wire_scale}
Cw46 tap46 vss {0.15f*cap_scale*wire_scale}
Cw47 tap47 vss {0.15f*cap_scale*wire_scale}
Cw48 tap48 vss {0.15f*cap_scale*wire_scale}
Cw49 tap49 vss {0.15f*cap_scale*wire_scale}
Cw50 tap50 vss {0.15f*cap_scale*wire_scale}
Cw51 tap51 vss {0.15f*cap_scale*wire_scale}
Cw52 tap52 vss {0.15f*cap_scale*wire_scale}
Cw53 tap53 vss {0.15f*cap_scale*wire_scale}
Cw54 tap54 vss {0.15f*cap_scale*wire_scale}
Cw55 tap55 vss {0.15f*cap_scale*wire_scale}
Cw56 tap56 vss {0.15f*cap_scale*wire_scale}
Cw57 tap57 vss {0.15f*cap_scale*wire_scale}
Cw58 tap58 vss {0.15f*cap_scale*wire_scale}
Cw59 tap59 vss {0.15f*cap_scale*wire_scale}
Cw60 tap60 vss {0.15f*cap_scale*wire_scale}
Cw61 tap61 vss {0.15f*cap_scale*wire_scale}
Cw62 tap62 vss {0.15f*cap_scale*wire_scale}
Cw63 tap63 vss {0.15f*cap_scale*wire_scale}
Cw64 tap64 vss {0.15f*cap_scale*wire_scale}
Cw65 tap65 vss {0.15f*cap_scale*wire_scale}
Cw66 tap66 vss {0.15f*cap_scale*wire_scale}
Cw67 tap67 vss {0.15f*cap_scale*wire_scale}
Cw68 tap68 vss {0.15f*cap_scale*wire_scale}
Cw69 tap69 vss {0.15f*cap_scale*wire_scale}
Cw70 tap70 vss {0.15f*cap_scale*wire_scale}
Cw71 tap71 vss {0.15f*cap_scale*wire_scale}
Cw72 tap72 vss {0.15f*cap_scale*wire_scale}
Cw73 tap73 vss {0.15f*cap_scale*wire_scale}
Cw74 tap74 vss {0.15f*cap_scale*wire_scale}
Cw75 tap75 vss {0.15f*cap_scale*wire_scale}
Cw76 tap76 vss {0.15f*cap_scale*wire_scale}
Cw77 tap77 vss {0.15f*cap_scale*wire_scale}
Cw78 tap78 vss {0.15f*cap_scale*wire_scale}
Cw79 tap79 vss {0.15f*cap_scale*wire_scale}
Cw80 tap80 vss {0.15f*cap_scale*wire_scale}
Cw81 tap81 vss {0.15f*cap_scale*wire_scale}
Cw82 tap82 vss {0.15f*cap_scale*wire_scale}
Cw83 tap83 vss {0.15f*cap_scale*wire_scale}
Cw84 tap84 vss {0.15f*cap_scale*wire_scale}
Cw85 tap85 vss {0.15f*cap_scale*wire_scale}
Cw86 tap86 vss {0.15f*cap_scale*wire_scale}
Cw87 tap87 vss {0.15f*cap_scale*wire_scale}
Cw88 tap88 vss {0.15f*cap_scale*wire_scale}
Cw89 tap89 vss {0.15f*cap_scale*wire_scale}
Cw90 tap90 vss {0.15f*cap_scale*wire_scale}
Cw91 tap91 vss {0.15f*cap_scale*wire_scale}
Cw92 tap92 vss {0.15f*cap_scale*wire_scale}
Cw93 tap93 vss {0.15f*cap_scale*wire_scale}
Cw94 tap94 vss {0.15f*cap_scale*wire_scale}
Cw95 tap95 vss {0.15f*cap_scale*wire_scale}
Cw96 tap96 vss {0.15f*cap_scale*wire_scale}
Cw97 tap97 vss {0.15f*cap_scale*wire_scale}
Cw98 tap98 vss {0.15f*cap_scale*wire_scale}
Cw99 tap99 vss {0.15f*cap_scale*wire_scale}
Cw100 tap100 vss {0.15f*cap_scale*wire_scale}
Cw101 tap101 vss {0.15f*cap_scale*wire_scale}
Cw102 tap102 vss {0.15f*cap_scale*wire_scale}
Cw103 tap103 vss {0.15f*cap_scale*wire_scale}
Cw104 tap104 vss {0.15f*cap_scale*wire_scale}
Cw105 tap105 vss {0.15f*cap_scale*wire_scale}
Cw106 tap106 vss {0.15f*cap_scale*wire_scale}
Cw107 tap107 vss {0.15f*cap_scale*wire_scale}
Cw108 tap108 vss {0.15f*cap_scale*wire_scale}
Cw109 tap109 vss {0.15f*cap_scale*wire_scale}
Cw110 tap110 vss {0.15f*cap_scale*wire_scale}
Cw111 tap111 vss {0.15f*cap_scale*wire_scale}
Cw112 tap112 vss {0.15f*cap_scale*wire_scale}
Cw113 tap113 vss {0.15f*cap_scale*wire_scale}
Cw114 tap114 vss {0.15f*cap_scale*wire_scale}
Cw115 tap115 vss {0.15f*cap_scale*wire_scale}
Cw116 tap116 vss {0.15f*cap_scale*wire_scale}
Cw117 tap117 vss {0.15f*cap_scale*wire_scale}
Cw118 tap118 vss {0.15f*cap_scale*wire_scale}
Cw119 tap119 vss {0.15f*cap_scale*wire_scale}
Cw120 tap120 vss {0.15f*cap_scale*wire_scale}
Cw121 tap121 vss {0.15f*cap_scale*wire_scale}
Cw122 tap122 vss {0.15f*cap_scale*wire_scale}
Cw123 tap123 vss {0.15f*cap_scale*wire_scale}
Cw124 tap124 vss {0.15f*cap_scale*wire_scale}
Cw125 tap125 vss {0.15f*cap_scale*wire_scale}
Cw126 tap126 vss {0.15f*cap_scale*wire_scale}
Cw127 tap127 vss {0.15f*cap_scale*wire_scale}
Cw128 codeb0 vss {0.15f*cap_scale*wire_scale}
Cw129 codeb1 vss {0.15f*cap_scale*wire_scale}
Cw130 codeb2 vss {0.15f*cap_scale*wire_scale}
Cw131 codeb3 vss {0.15f*cap_scale*wire_scale}
Cw132 codeb4 vss {0.15f*cap_scale*wire_scale}
Cw133 codeb5 vss {0.15f*cap_scale*wire_scale}
Cw134 codeb6 vss {0.15f*cap_scale*wire_scale}
Cw135 sel01_0 vss {0.15f*cap_scale*wire_scale}
Cw136 sel01_1 vss {0.15f*cap_scale*wire_scale}
Cw137 sel01_2 vss {0.15f*cap_scale*wire_scale}
Cw138 sel01_3 vss {0.15f*cap_scale*wire_scale}
Cw139 selx01_0 vss {0.15f*cap_scale*wire_scale}
Cw140 selx01_1 vss {0.15f*cap_scale*wire_scale}
Cw141 selx01_2 vss {0.15f*cap_scale*wire_scale}
Cw142 selx01_3 vss {0.15f*cap_scale*wire_scale}
Cw143 sel23_0 vss {0.15f*cap_scale*wire_scale}
Cw144 sel23_1 vss {0.15f*cap_scale*wire_scale}
Cw145 sel23_2 vss {0.15f*cap_scale*wire_scale}
Cw146 sel23_3 vss {0.15f*cap_scale*wire_scale}
Cw147 selx23_0 vss {0.15f*cap_scale*wire_scale}
Cw148 selx23_1 vss {0.15f*cap_scale*wire_scale}
Cw149 selx23_2 vss {0.15f*cap_scale*wire_scale}
Cw150 selx23_3 vss {0.15f*cap_scale*wire_scale}
Cw151 sel45_0 vss {0.15f*cap_scale*wire_scale}
Cw152 sel45_1 vss {0.15f*cap_scale*wire_scale}
Cw153 sel45_2 vss {0.15f*cap_scale*wire_scale}
Cw154 sel45_3 vss {0.15f*cap_scale*wire_scale}
Cw155 selx45_0 vss {0.15f*cap_scale*wire_scale}
Cw156 selx45_1 vss {0.15f*cap_scale*wire_scale}
Cw157 selx45_2 vss {0.15f*cap_scale*wire_scale}
Cw158 selx45_3 vss {0.15f*cap_scale*wire_scale}
Cw159 node1_0 vss {0.15f*cap_scale*wire_scale}
Cw160 node1_1 vss {0.15f*cap_scale*wire_scale}
Cw161 node1_2 vss {0.15f*cap_scale*wire_scale}
Cw162 node1_3 vss {0.15f*cap_scale*wire_scale}
Cw163 node1_4 vss {0.15f*cap_scale*wire_scale}
Cw164 node1_5 vss {0.15f*cap_scale*wire_scale}
Cw165 node1_6 vss {0.15f*cap_scale*wire_scale}
Cw166 node1_7 vss {0.15f*cap_scale*wire_scale}
Cw167 node1_8 vss {0.15f*cap_scale*wire_scale}
Cw168 node1_9 vss {0.15f*cap_scale*wire_scale}
Cw169 node1_10 vss {0.15f*cap_scale*wire_scale}
Cw170 node1_11 vss {0.15f*cap_scale*wire_scale}
Cw171 node1_12 vss {0.15f*cap_scale*wire_scale}
Cw172 node1_13 vss {0.15f*cap_scale*wire_scale}
Cw173 node1_14 vss {0.15f*cap_scale*wire_scale}
Cw174 node1_15 vss {0.15f*cap_scale*wire_scale}
Cw175 node1_16 vss {0.15f*cap_scale*wire_scale}
Cw176 node1_17 vss {0.15f*cap_scale*wire_scale}
Cw177 node1_18 vss {0.15f*cap_scale*wire_scale}
Cw178 node1_19 vss {0.15f*cap_scale*wire_scale}
Cw179 node1_20 vss {0.15f*cap_scale*wire_scale}
Cw180 node1_21 vss {0.15f*cap_scale*wire_scale}
Cw181 node1_22 vss {0.15f*cap_scale*wire_scale}
Cw182 node1_23 vss {0.15f*cap_scale*wire_scale}
Cw183 node1_24 vss {0.15f*cap_scale*wire_scale}
Cw184 node1_25 vss {0.15f*cap_scale*wire_scale}
Cw185 node1_26 vss {0.15f*cap_scale*wire_scale}
Cw186 node1_27 vss {0.15f*cap_scale*wire_scale}
Cw187 node1_28 vss {0.15f*cap_scale*wire_scale}
Cw188 node1_29 vss {0.15f*cap_scale*wire_scale}
Cw189 node1_30 vss {0.15f*cap_scale*wire_scale}
Cw190 node1_31 vss {0.15f*cap_scale*wire_scale}
Cw191 node2_0 vss {0.15f*cap_scale*wire_scale}
Cw192 node2_1 vss {0.15f*cap_scale*wire_scale}
Cw193 node2_2 vss {0.15f*cap_scale*wire_scale}
Cw194 node2_3 vss {0.15f*cap_scale*wire_scale}
Cw195 node2_4 vss {0.15f*cap_scale*wire_scale}
Cw196 node2_5 vss {0.15f*cap_scale*wire_scale}
Cw197 node2_6 vss {0.15f*cap_scale*wire_scale}
Cw198 node2_7 vss {0.15f*cap_scale*wire_scale}
Cw199 node3_0 vss {0.15f*cap_scale*wire_scale}
Cw200 node3_1 vss {0.15f*cap_scale*wire_scale}
Cw201 vref_hold vss {0.15f*cap_scale*wire_scale}
.ends vref_dac
