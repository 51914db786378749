* Coaly ac in low gain: the step from high gain, gain and S11

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* gain mode, high for the first sweep and low for the second
vlg lg_drive 0 0
rlg lg_drive lg 1k

* 50 ohm source; the incident voltage is half the EMF
vs src 0 dc 0 ac 1
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1

* high gain
op
let lg_high = v(vdd)
set lg_high = $&lg_high
ac lin 201 2.2g 2.7g
let gain = db(2 * v(rf_out))
meas ac hg_gain_db find gain at=2.44g
set hg_gain_db = $&hg_gain_db

* low gain
alter vlg dc = $lg_high
op
ac lin 201 2.2g 2.7g
let gain = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
meas ac lg_gain_db find gain at=2.44g
meas ac lg_gain_min_db min gain from=2.40g to=2.48g
meas ac lg_gain_max_db max gain from=2.40g to=2.48g
meas ac lg_s11_max_db max s11 from=2.40g to=2.48g

* step against 20 log(30 / 6), the cascode cells left on d
let step_db = $hg_gain_db - lg_gain_db
let step_error_db = step_db - 20 * log10(30 / 6)
echo step_db = $&step_db
echo step_error_db = $&step_error_db

* drain swing per incident volt, for the stress budget
let vd_swing = mag(2 * v(xdut.d))
meas ac lg_vd_per_v find vd_swing at=2.44g
.endc
.end
