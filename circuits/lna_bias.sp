* Coaly bias: replica filter to the input gate, cascode gate supply with enable

.subckt lna_bias en rep g casc vdd vss

* replica filter, about 10 kohm and 2 pF (8 MHz)
xrf rep f vss rppd w=1u l=38u
xcf f vss cap_cmim w=36.5u l=36.5u

* gate feed, about 20 kohm
* Large, so its noise current into g stays small against the source's.
xrb f g vss rppd w=1u l=76u

* enable buffer
xmi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n drv enb vss vss sg13_lv_nmos w=1u l=0.13u
xmi2p drv enb vdd vdd sg13_lv_pmos w=2u l=0.13u

* cascode gate, about 2.5 kohm and 4 pF
* casc follows drv with a 10 ns time constant both ways, so the 4.5 mA in Ld
* starts and stops slowly and the drain does not ring above vdd.
xrcas drv casc vss rppd w=1u l=9.5u
xccas casc vss cap_cmim w=51.6u l=51.6u

* settle delay, about 100 kohm and 2 pF
* Its own inverter drives it, because 12 uA from drv would sag casc for 200 ns.
xmi3n dlyin enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi3p dlyin enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdel dlyin dly vss rppd w=0.5u l=194u
xcdel dly vss cap_cmim w=36.5u l=36.5u

* delay reset, 2 um
* Empties Cdel within about 6 ns of en falling (ss_cold). Left to Rdel alone it
* keeps most of its charge through a short disable, and the switch then stays
* open at the next enable.
xmrst dly enb vss vss sg13_lv_nmos w=2u l=0.13u

* hold, high until about 100 ns after en rises
* Long first inverter to keep its crowbar current small on the slow ramp.
xmh1n hold dly vss vss sg13_lv_nmos w=0.5u l=1u
xmh1p hold dly vdd vdd sg13_lv_pmos w=0.5u l=1u
xmh2n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmh2p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u

* settle switch, rep to g
* When the input cells leave triode their gate charge lifts g by about 7 mV, which
* Rb alone would take 1 us to clear. The switch ties g to rep until casc has
* settled. Equal widths so the two gates' feedthrough cancels at release.
xmsn rep hold g vss sg13_lv_nmos w=4u l=0.13u
xmsp rep holdb g vdd sg13_lv_pmos w=4u l=0.13u

.ends lna_bias
