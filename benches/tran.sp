* Coaly tran: enable, then a -40 dBm tone at 2.44 GHz into the mixer node

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m

* enable edge at 5 ns, 1 ns rise
ven en_drive 0 pwl(0 0 5n 0 6n {vdd})
ren en_drive en 1k

* high gain
vlg lg 0 0

* 50 ohm source, -40 dBm from 110 ns
* The settle switch in the bias loads g until about 105 ns after en, so the tone
* starts after it opens. An EMF of 6.325 mV gives 3.162 mV incident.
vs src 0 sin(0 6.325m 2.44g 110n)
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* A relative tolerance of 1e-4 takes ngspice to steps of about 1 ps once the parked
* dump cells sit well below threshold, and past 20 minutes at ff_cold. At 1e-3 the
* gain moved by at most 0.0008 dB and the stress margin by 0.03 mV (tt, ss_hot, ss_cold).
.option reltol=1e-3

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1
save rf_out xdut.d xdut.g xdut.s xdut.casc xdut.casc_hg xdut.casc_lg xdut.xstage.mid xdut.xstage.dump xdut.xstage.rmid iref vdd lo xdut.xbias.hold xdut.xbias.holdb xmix.if_p xmix.if_n
* With 20 ps steps ngspice lost the first time step at ss, 85 C and 1.32 V.
tran 10p 147n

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

* device stress, SG13G2 Process Specification, Section 2.1
* Peaks of |VGS| and |VGD| against 1.65 V and of |VDS| against 1.8 V, for every MOS the
* tone reaches, on or off. ngspice's first time steps lift lo for a fraction of a
* picosecond, so the peaks start at 1 ns, with the operating point, the enable edge and
* the tone onset all inside. The 37 ns of tone are enough at -40 dBm. rf_out swings
* about 20 mV, too little to pump any node, so the peaks are set by the bias and the
* enable edge, and the same deck run to 400 ns at tt gives the same margin.
* Every entry starts at -1000, and a line that fails (a node missing from the run)
* leaves its entry there, so the figure is then not printed at all.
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
