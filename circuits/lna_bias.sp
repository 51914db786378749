* Coaly bias: replica filter to the input gate, cascode gate supply with enable

.subckt lna_bias en iref rep g casc vdd vss

* reference entry, about 0.26 kohm
* Keeps the iref pin's routing off the replica's diode node; costs 80 mV at the pin.
xrin iref rep vss rppd w=1u l=0.9u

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
* The buffer pulls casc through Rcas, so casc rises and falls over about 10 ns and
* the 4.5 mA in Ld stops slowly. Ccas holds the cascode gate at AC ground.
xrcas drv casc vss rppd w=1u l=9.5u
xccas casc vss cap_cmim w=51.6u l=51.6u

.ends lna_bias
