* Coaly bias: replica filter to the input gate, cascode gate drives with enable and gain mode

.subckt lna_bias en lg rep g casc casc_hg casc_lg vdd vss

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

* cascode gates
* Each group follows its drive with a 10 ns time constant both ways, so the 4.5 mA
* in Ld starts and stops slowly and the drain does not ring above vdd. The caps
* scale with the cells they ground at RF, about 0.15 pF a cell.

* the 6 cells always on, about 10 kohm and 1 pF
xrcas drv casc vss rppd w=1u l=38u
xccas casc vss cap_cmim w=25.8u l=25.8u

* gain mode, lg high for low gain
xmlg1n lgb lg vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlg1p lgb lg vdd vdd sg13_lv_pmos w=1u l=0.13u

* high-gain group select, low while enabled in high gain
xmhs1n hgsel drv hgx vss sg13_lv_nmos w=1u l=0.13u
xmhs2n hgx lgb vss vss sg13_lv_nmos w=1u l=0.13u
xmhs1p hgsel drv vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhs2p hgsel lgb vdd vdd sg13_lv_pmos w=1u l=0.13u

* dump group select, low while enabled in low gain
xmls1n lgsel drv lgx vss sg13_lv_nmos w=1u l=0.13u
xmls2n lgx lg vss vss sg13_lv_nmos w=1u l=0.13u
xmls1p lgsel drv vdd vdd sg13_lv_pmos w=1u l=0.13u
xmls2p lgsel lg vdd vdd sg13_lv_pmos w=1u l=0.13u

* park level, one threshold above vss, about 7 uA
* A group that is off sits here rather than at vss, so a drain swing of up to
* about 0.75 V at ff_cold keeps V(d) minus its gate within 1.65 V. The diode's
* threshold tracks the cells', which holds them off at ss_cold, where mid is
* lowest. The reset empties it when en falls, so a disabled stage draws nothing.
xrpark drv park vss rppd w=0.5u l=194u
xmpark park park vss vss sg13_lv_nmos w=4u l=0.13u
xmprst park enb vss vss sg13_lv_nmos w=1u l=0.13u

* high-gain group, 24 cells, about 2.9 kohm and 3.5 pF
* The nMOS to park has only vdd less park on its gate, about 0.57 V at ss_cold, so
* a pMOS gated from the select's inverse pulls the line down beside it. Alone it
* took casc_hg 20 mV down in 120 ns there.
xmhi1n hgon hgsel vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhi1p hgon hgsel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdh1n dhg hgsel park vss sg13_lv_nmos w=1u l=0.13u
xmdh2p park hgon dhg vdd sg13_lv_pmos w=4u l=0.13u
xmdh1p dhg hgsel vdd vdd sg13_lv_pmos w=2u l=0.13u
xrcash dhg casc_hg vss rppd w=1u l=11u
xccash casc_hg vss cap_cmim w=48.3u l=48.3u

* dump group, 24 cells, the same
xmli1n lgon lgsel vss vss sg13_lv_nmos w=0.5u l=0.13u
xmli1p lgon lgsel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdl1n dlg lgsel park vss sg13_lv_nmos w=1u l=0.13u
xmdl2p park lgon dlg vdd sg13_lv_pmos w=4u l=0.13u
xmdl1p dlg lgsel vdd vdd sg13_lv_pmos w=2u l=0.13u
xrcasl dlg casc_lg vss rppd w=1u l=11u
xccasl casc_lg vss cap_cmim w=48.3u l=48.3u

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
