* Coaly full band: noise figure from a 50 ohm source at 290 K, 0.1 to 20 GHz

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

* 50 ohm source, noiseless
* The deck runs at the corner's temperature, so the source's own noise is left out
* and added back below at 290 K.
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=0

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

* the same three sweeps as the ac deck
* Every noise analysis adds a spectrum plot and an integrated one, so the
* spectra are noise1, noise3 and noise5.
noise v(rf_out) vs dec 200 0.1g 20g
setplot noise1
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_psd)
wrdata fullband_noise_log.dat nf

noise v(rf_out) vs lin 121 2.3g 2.6g
setplot noise3
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_psd)
wrdata fullband_noise_band.dat nf

noise v(rf_out) vs lin 200 0.1g 20g
setplot noise5
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_psd)
wrdata fullband_noise_lin.dat nf
.endc
.end
