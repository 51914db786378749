* Coaly full band: gain from the incident voltage to the mixer node, and S11, 0.1 to 20 GHz

* corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option reltol=1e-4

* circuit under test, written beside the deck by the script that runs it
.include circuit.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* gain mode, 0 for high gain and 1 for low gain
.param lg=0
vlg lg 0 {lg * vdd}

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
set wr_singlescale
set wr_vecnames
op

* 200 points a decade, 100 MHz steps and the band in 2.5 MHz steps
* The decade sweep spreads its points evenly up to 20 GHz, so it misses 1 and
* 10 GHz, and the linear sweep holds the spot frequencies.
ac dec 200 0.1g 20g
let gain = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
wrdata fullband_ac_log.dat gain s11

ac lin 121 2.3g 2.6g
let gain = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
wrdata fullband_ac_band.dat gain s11

ac lin 200 0.1g 20g
let gain = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
wrdata fullband_ac_lin.dat gain s11
.endc
.end
