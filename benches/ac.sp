* Coaly ac: gain from the incident voltage to the mixer node, and S11

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* high gain
vlg lg 0 0

* 50 ohm source; the incident voltage is half the EMF
vs src 0 dc 0 ac 1
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

* on-resistance probe: a second stand-in carrying 100 uA
xmixprobe probe lo 0 0 mixer_standin
iprobe 0 probe 100u

.control
set num_threads=1
op
let ron = (v(probe) - v(xmixprobe.if_p)) / 100u
echo switch_ron_ohm = $&ron

* 2.5 MHz steps, so both band edges and 2.44 GHz fall on the grid
ac lin 201 2.2g 2.7g
let gain = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
meas ac gain_db find gain at=2.44g
meas ac gain_min_db min gain from=2.40g to=2.48g
meas ac gain_2g40_db find gain at=2.40g
meas ac gain_2g48_db find gain at=2.48g
meas ac s11_max_db max s11 from=2.40g to=2.48g
meas ac s11_min_db min s11 from=2.2g to=2.7g

* input and tank resonances, from the turning points of S11 and of the drain
* voltage per gate volt
let s11_slope = deriv(s11)
let tank = db(v(xdut.d) / v(xdut.g))
let tank_slope = deriv(tank)
meas ac match_hz when s11_slope=0 rise=1
meas ac tank_hz when tank_slope=0 fall=1

* swings per incident volt at 2.44 GHz, for the linearity budget
let vgs_swing = mag(2 * (v(xdut.g) - v(xdut.s)))
let vd_swing = mag(2 * v(xdut.d))
meas ac vgs_per_v find vgs_swing at=2.44g
meas ac vd_per_v find vd_swing at=2.44g
.endc
.end
