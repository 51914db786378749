* Coaly noise in low gain: noise figure at 2.44 GHz from a 50 ohm source at 290 K

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* low gain
vlg lg_drive 0 {vdd}
rlg lg_drive lg 1k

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
op
noise v(rf_out) vs lin 1 2.44g 2.44g 1
setplot noise1

* F = 1 + added output noise / (4 k 290 Rs |vout/vs|^2)
* ngspice's inoise is already onoise / |vout/vs|.
let added = onoise_spectrum^2
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_psd)
echo nf_db = $&nf

* shares of the added noise, in percent
* Only devices outside the drawn leaves are named, because extraction renumbers
* devices inside them. The rest is the stage, the tuning leaf and the bias.
let share_lg = 100 * onoise_r.xdut.xlg.rwind^2 / added
let share_ls = 100 * onoise_r.xdut.xls.rwind^2 / added
let share_ld = 100 * onoise_r.xdut.xld.rwind^2 / added
let mixer = onoise_n.xmix.xsw_p.nsg13_lv_nmos^2 + onoise_n.xmix.xsw_n.nsg13_lv_nmos^2
let mixer = mixer + onoise_n.xmix.xrif_p.nr1^2 + onoise_n.xmix.xrif_n.nr1^2
let share_mixer = 100 * mixer / added
let share_core = 100 - share_lg - share_ls - share_ld - share_mixer
echo nf_share_lg_pct = $&share_lg
echo nf_share_ls_pct = $&share_ls
echo nf_share_ld_pct = $&share_ld
echo nf_share_mixer_pct = $&share_mixer
echo nf_share_core_pct = $&share_core
.endc
.end
