* Coaly tuning: Cex and Cc of lna_tuning at 2.44 GHz, against the kit's capacitor of the same size

vdd vdd 0 {vdd}

* one plate of each capacitor driven, the other held at ground by a probe source
vg g 0 dc 0 ac 1
vs s 0 0
vd d 0 dc 0 ac 1
vout rf_out 0 0

xdut gi g s d rf_out vdd 0 lna_tuning
rgi gi 0 1meg

* kit capacitors of the schematic's sizes, at the same corner
vexref exref 0 0
vccref ccref 0 0
xcexref g exref cap_cmim w=14.6u l=14.6u
xccref d ccref cap_cmim w=18u l=18u

.control
set num_threads=1
ac lin 3 2.43g 2.45g
let cex = mag(i(vs)) / (2 * pi * frequency)
let cc = mag(i(vout)) / (2 * pi * frequency)
let cex_excess = 100 * (mag(i(vs)) / mag(i(vexref)) - 1)
let cc_excess = 100 * (mag(i(vout)) / mag(i(vccref)) - 1)
meas ac cex_f find cex at=2.44g
meas ac cc_f find cc at=2.44g
meas ac cex_excess_pct find cex_excess at=2.44g
meas ac cc_excess_pct find cc_excess at=2.44g
let cex_pf = 1e12 * cex_f
let cc_pf = 1e12 * cc_f
echo cex_pf = $&cex_pf
echo cc_pf = $&cc_pf
let c_excess_pct = max(abs(cex_excess_pct), abs(cc_excess_pct))
echo c_excess_pct = $&c_excess_pct
.endc
.end
