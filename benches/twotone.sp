* Coaly two-tone and single-tone response at 2.44 GHz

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

* tones, available power per tone into 50 ohm
.param tone_dbm=-40 tones=2 f1=2.435g f2=2.445g
.param emf={2 * sqrt(100 * 1m * pow(10, tone_dbm / 10))}

* timing
* The tones start after the bias settle switch has opened. The window holds a
* whole number of cycles of every tone and product (two 100 ns beats), and it
* starts once the gate bias has followed the rectified beat.
.param tone_start=110n settle=400n window=200n
.csparam tstop={tone_start + settle + window}
.csparam tstep=10p

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m

* enable edge at 5 ns, 1 ns rise
ven en_drive 0 pwl(0 0 5n 0 6n {vdd})
ren en_drive en 1k

* gain mode, 0 for high gain and 1 for low gain
.param lg=0
vlg lg 0 {lg * vdd}

* 50 ohm source, tones ramped up over 10 ns
* A tone switched on at full amplitude within one cycle rings the tank past its
* steady swing and would set the device-stress peak by itself.
.param ramp=10n
venv env 0 pwl(0 0 {tone_start} 0 {tone_start + ramp} 1)
btone1 src tone2 v = {emf} * v(env) * sin(2 * pi * {f1} * (time - {tone_start}))
btone2 tone2 0 v = {emf * (tones - 1)} * v(env) * sin(2 * pi * {f2} * (time - {tone_start}))
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
* In its single-tone runs on transistors, tools/twotone.py adds every MOS terminal
* node to the save line and writes them to stress.dat after twotone.dat.
set num_threads=1
save rf_out xdut.d
tran $&tstep $&tstop
meas tran vd_max max v(xdut.d)
wrdata twotone.dat v(rf_out)
.endc
.end
