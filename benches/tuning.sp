* Coaly tuning: Cex and Cc of lna_tuning at 2.44 GHz

vdd vdd 0 {vdd}

* one plate of each capacitor driven, the other held at ground by a probe source
vg g 0 dc 0 ac 1
vs s 0 0
vd d 0 dc 0 ac 1
vout rf_out 0 0

xdut gi g s d rf_out vdd 0 lna_tuning
rgi gi 0 1meg

.control
set num_threads=1
ac lin 3 2.43g 2.45g
let cex = mag(i(vs)) / (2 * pi * frequency)
let cc = mag(i(vout)) / (2 * pi * frequency)
meas ac cex_f find cex at=2.44g
meas ac cc_f find cc at=2.44g
let cex_pf = 1e12 * cex_f
let cc_pf = 1e12 * cc_f
echo cex_pf = $&cex_pf
echo cc_pf = $&cc_pf
.endc
.end
