* Coaly core: capacitance on g in the assembly, against the three leaves without straps

* the leaves as signoff extracts them alone (make core)
.include ../build/magic/lna_stage.spice
.include ../build/magic/lna_tuning.spice
.include ../build/magic/lna_bias.spice

* shared supplies: enabled, high gain
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlg lg 0 0

* The inductors' far ends are AC grounds, so s sits on vss and d on vdd here. gi and
* rf_out only need a DC path.
iref_core vdd iref_core 0.3m
xdut gi_core rf_core en lg iref_core 0 vdd vdd 0 coaly_core
rgi_core gi_core 0 1g
rrf_core rf_core 0 1g

iref_leaves vdd rep_leaves 0.3m
xstage g_leaves 0 vdd casc_leaves casc_hg_leaves casc_lg_leaves rep_leaves vdd 0 lna_stage
xtune gi_leaves g_leaves 0 vdd rf_leaves vdd 0 lna_tuning
xbias en lg rep_leaves g_leaves casc_leaves casc_hg_leaves casc_lg_leaves vdd 0 lna_bias
rgi_leaves gi_leaves 0 1g
rrf_leaves rf_leaves 0 1g

* 1 A into each g; the admittance's imaginary part over omega is its capacitance
icore 0 xdut.g dc 0 ac 1
ileaves 0 g_leaves dc 0 ac 1

.nodeset v(xdut.g)=0.7 v(g_leaves)=0.7

.control
set num_threads=1
* no op of its own: the ac's operating point is the one that counts, and each takes
* about half of the run
ac lin 1 2.44g 2.44g
let omega = 2 * pi * 2.44e9
let core_ff = 1e15 * imag(1 / v(xdut.g)) / omega
let leaves_ff = 1e15 * imag(1 / v(g_leaves)) / omega
let g_core_ff = core_ff
let g_leaves_ff = leaves_ff
let g_strap_ff = g_core_ff - g_leaves_ff
echo g_core_ff = $&g_core_ff
echo g_leaves_ff = $&g_leaves_ff
echo g_strap_ff = $&g_strap_ff
.endc
.end
