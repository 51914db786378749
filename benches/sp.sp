* Coaly sp: Rollett stability from 0.1 to 20 GHz, port 2 on the mixer node

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* high gain
vlg lg 0 0

* 50 ohm ports at 0 V DC
* rf_in is DC-blocked inside and rf_out sits at 0 V through the on switch, so
* neither port moves the bias.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1
op

* 200 points a decade, about 1.2 % apart
sp dec 200 0.1g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let delta_mag = mag(delta)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_mag^2) / (2 * mag(s_1_2 * s_2_1))
meas sp k_min min k
meas sp delta_max max delta_mag
let s21 = db(s_2_1)
meas sp s21_db find s21 at=2.44g
.endc
.end
