* Coaly tran in low gain: a -10 dBm tone at 2.44 GHz, its compression and device stress

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference, enabled and in low gain from the operating point
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k
vlg lg_drive 0 {vdd}
rlg lg_drive lg 1k

* 50 ohm source, tone ramped up over the first 10 ns
* The EMF is twice the incident amplitude, 0.1 V for -10 dBm.
.param tone_dbm=-10
.param emf={2 * sqrt(100 * 1m * pow(10, tone_dbm / 10))}
venv env 0 pwl(0 0 10n 1)
btone tone 0 v = {emf} * v(env) * sin(2 * pi * 2.44g * time)
vsmall src tone dc 0 ac 1
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* A relative tolerance of 1e-4 takes ngspice to 0.1 ps steps at ff_cold under this
* tone, about 16,900 of them in the first 14 ns. At 1e-3 the compression moved by 0.013 dB at
* tt and 0.017 dB at ss_cold, and the stress margin by less than 0.1 mV.
.option reltol=1e-3

* gate level held until 40 ns
* A strong tone moves the average charge on g, and Rb brings g back to rep with
* a time constant of about 180 ns. A choke from g to rep's operating point does
* that in about 6 ns and is let go before the windows. The steady state is the
* same, since no DC flows in Rb either way: run to 1.2 us without the hold, this
* deck read a compression within 0.003 dB of the held run's (tt, schematic leaves).
vhold hold 0 0
lhold hold hold_l 2u
rhold hold_l hold_s 1k
shold hold_s xdut.g hold_on 0 hold_switch
vhold_on hold_on 0 pwl(0 0 0.1n 1 40n 1 40.1n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1

* small-signal gain at the operating point, which a -40 dBm tone reads
op
let vrep = v(iref)
set vrep = $&vrep
ac lin 1 2.44g 2.44g
let ss_gain_db = db(2 * v(rf_out))
set ss_gain_db = $&ss_gain_db
echo small_signal_gain_db = $ss_gain_db

alter vhold dc = $vrep
save rf_out xdut.d xdut.g xdut.s xdut.casc xdut.casc_hg xdut.casc_lg xdut.xstage.mid xdut.xstage.dump xdut.xstage.rmid iref vdd lo xdut.xbias.hold xdut.xbias.holdb xmix.if_p xmix.if_n
* largest step 20 ps, 20 points a cycle
* Against 10 ps on our own extracted netlist at the four sign-off corners (signoff sim,
* 2026-12-25): compression 0.029 to 0.054 dB higher at tt and the slow corners and
* 0.004 dB lower at ff_cold, stress margins within 1 mV, in half the time.
tran 20p 91n

* 2.44 GHz component over two windows of 50 cycles after the hold
let w = 2 * pi * 2.44g
let i_part = 2 * v(rf_out) * cos(w * time)
let q_part = 2 * v(rf_out) * sin(w * time)
meas tran i_first avg i_part from=50n to=70.4918n
meas tran q_first avg q_part from=50n to=70.4918n
meas tran i_last avg i_part from=70.4918n to=90.9836n
meas tran q_last avg q_part from=70.4918n to=90.9836n
let gain_db = db(sqrt(i_last^2 + q_last^2) / 0.1)
let drift_db = gain_db - db(sqrt(i_first^2 + q_first^2) / 0.1)
let compression_db = $ss_gain_db - gain_db
echo gain_db = $&gain_db
echo drift_db = $&drift_db
echo compression_db = $&compression_db

* device stress, SG13G2 Process Specification, Section 2.1
* Peaks of |VGS| and |VGD| against 1.65 V and of |VDS| against 1.8 V, for every MOS the
* tone reaches, on or off. Every entry starts at -1000, and a line that fails (a node
* missing from the run) leaves its entry there, so the figure is then not printed at all.
let after_start = time ge 1n
let margins = 0 * vector(28) - 1000

* input cells
let margins[0] = 1.65 - vecmax(after_start * abs(v(xdut.g) - v(xdut.s)))
let margins[1] = 1.65 - vecmax(after_start * abs(v(xdut.g) - v(xdut.xstage.mid)))
let margins[2] = 1.8 - vecmax(after_start * abs(v(xdut.xstage.mid) - v(xdut.s)))

* cascode cells, always on (casc) and on in high gain (casc_hg), one VDS for both
let margins[3] = 1.65 - vecmax(after_start * abs(v(xdut.casc) - v(xdut.xstage.mid)))
let margins[4] = 1.65 - vecmax(after_start * abs(v(xdut.casc) - v(xdut.d)))
let margins[5] = 1.8 - vecmax(after_start * abs(v(xdut.d) - v(xdut.xstage.mid)))
let margins[6] = 1.65 - vecmax(after_start * abs(v(xdut.casc_hg) - v(xdut.xstage.mid)))
let margins[7] = 1.65 - vecmax(after_start * abs(v(xdut.casc_hg) - v(xdut.d)))

* dump cells
let margins[8] = 1.65 - vecmax(after_start * abs(v(xdut.casc_lg) - v(xdut.xstage.mid)))
let margins[9] = 1.65 - vecmax(after_start * abs(v(xdut.casc_lg) - v(xdut.xstage.dump)))
let margins[10] = 1.8 - vecmax(after_start * abs(v(xdut.xstage.dump) - v(xdut.xstage.mid)))

* replica input cell (rmid, iref, ground) and cascode cells (iref, vdd, rmid)
let margins[11] = 1.65 - vecmax(after_start * abs(v(iref)))
let margins[12] = 1.65 - vecmax(after_start * abs(v(iref) - v(xdut.xstage.rmid)))
let margins[13] = 1.8 - vecmax(after_start * abs(v(xdut.xstage.rmid)))
let margins[14] = 1.65 - vecmax(after_start * abs(v(vdd) - v(xdut.xstage.rmid)))
let margins[15] = 1.65 - vecmax(after_start * abs(v(vdd) - v(iref)))
let margins[16] = 1.8 - vecmax(after_start * abs(v(iref) - v(xdut.xstage.rmid)))

* settle switch, iref to g, gated by hold and holdb (one VDS for both)
let margins[17] = 1.65 - vecmax(after_start * abs(v(xdut.xbias.hold) - v(xdut.g)))
let margins[18] = 1.65 - vecmax(after_start * abs(v(xdut.xbias.hold) - v(iref)))
let margins[19] = 1.65 - vecmax(after_start * abs(v(xdut.xbias.holdb) - v(xdut.g)))
let margins[20] = 1.65 - vecmax(after_start * abs(v(xdut.xbias.holdb) - v(iref)))
let margins[21] = 1.8 - vecmax(after_start * abs(v(iref) - v(xdut.g)))

* mixer switches, rf_out to if_p gated by lo and to if_n gated by ground
let margins[22] = 1.65 - vecmax(after_start * abs(v(lo) - v(xmix.if_p)))
let margins[23] = 1.65 - vecmax(after_start * abs(v(lo) - v(rf_out)))
let margins[24] = 1.8 - vecmax(after_start * abs(v(rf_out) - v(xmix.if_p)))
let margins[25] = 1.65 - vecmax(after_start * abs(v(xmix.if_n)))
let margins[26] = 1.65 - vecmax(after_start * abs(v(rf_out)))
let margins[27] = 1.8 - vecmax(after_start * abs(v(rf_out) - v(xmix.if_n)))

if vecmin(margins) > -1000
  let stress_margin_v = vecmin(margins)
  echo stress_margin_v = $&stress_margin_v
end
.endc
.end
