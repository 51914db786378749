* Coaly tran: enable, then a -40 dBm tone at 2.44 GHz into the mixer node

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m

* enable edge at 5 ns, 1 ns rise
ven en_drive 0 pwl(0 0 5n 0 6n {vdd})
ren en_drive en 1k

* 50 ohm source, -40 dBm from 110 ns
* The settle switch in the bias loads g until about 105 ns after en, so the tone
* starts after it opens. An EMF of 6.325 mV gives 3.162 mV incident.
vs src 0 sin(0 6.325m 2.44g 110n)
rs src rf_in 50

xdut rf_in rf_out en iref vdd 0 coaly

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1
save rf_out xdut.d
tran 20p 147n

* 2.44 GHz component over 50 cycles, from 16 ns after the tone starts
let w = 2 * pi * 2.44g
let i_part = 2 * v(rf_out) * cos(w * time)
let q_part = 2 * v(rf_out) * sin(w * time)
meas tran rf_out_i_v avg i_part from=126n to=146.4918n
meas tran rf_out_q_v avg q_part from=126n to=146.4918n
let gain_db = db(sqrt(rf_out_i_v^2 + rf_out_q_v^2) / 3.162m)
echo gain_db = $&gain_db

* whole run, enable edge included
meas tran vd_max max v(xdut.d)
.endc
.end
