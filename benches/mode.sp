* Coaly mode change: lg toggled under a -30 dBm tone, gain settling, device stress, supply current

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference, enabled from the operating point
vdd vdd 0 {vdd}
iref vdd iref 0.3m
ven en_drive 0 {vdd}
ren en_drive en 1k

* gain mode: high, low from 20 ns, high again from 130 ns, 1 ns edges
* vlg_dc puts the operating point in low gain for the reference sweep only.
.param edge_low=20n edge_high=130n stop=240n
.csparam edge_low={edge_low} edge_high={edge_high} stop={stop}
vlg_dc lg_dc 0 0
vlg_step lg_drive lg_dc pwl(0 0 {edge_low} 0 {edge_low + 1n} {vdd} {edge_high} {vdd} {edge_high + 1n} 0)
rlg lg_drive lg 1k

* 50 ohm source, -30 dBm ramped up over the first 10 ns
venv env 0 pwl(0 0 10n 1)
btone tone 0 v = 20m * v(env) * sin(2 * pi * 2.44g * time)
vsmall src tone dc 0 ac 1
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* At a relative tolerance of 1e-3 this deck gave the same settle times and stress
* margin as at 1e-4 and a supply gap 0.002 % apart (tt), in two thirds of the time.
.option reltol=1e-3

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1

* small-signal gain in each mode, the levels the tone settles to
op
let lg_high = v(vdd)
set lg_high = $&lg_high
ac lin 1 2.44g 2.44g
let hg_ref = db(2 * v(rf_out))
set hg_ref = $&hg_ref
alter vlg_dc dc = $lg_high
op
ac lin 1 2.44g 2.44g
let lg_ref = db(2 * v(rf_out))
set lg_ref = $&lg_ref
alter vlg_dc dc = 0
echo hg_gain_db = $hg_ref
echo lg_gain_db = $lg_ref

save rf_out xdut.d xdut.g xdut.s xdut.casc xdut.casc_hg xdut.casc_lg xdut.xstage.mid xdut.xstage.dump xdut.xstage.rmid iref vdd vdd#branch lo xdut.xbias.hold xdut.xbias.holdb xmix.if_p xmix.if_n
* largest step 20 ps, 20 points a cycle
* Against 10 ps on our own extracted netlist at the four sign-off corners (signoff sim,
* 2026-12-25): the settle time one window (4.9 ns) shorter at tt, ss_hot and ss_cold and
* the same at ff_cold, the supply gap 0.027 to 0.053 points higher, stress margins
* within 1 mV, in half the time.
tran 20p $&stop

* gain over windows of 12 cycles after each edge, against the mode's small-signal gain
* The settle time is the end of the last window more than 0.5 dB off.
let w = 2 * pi * 2.44g
let i_part = 2 * v(rf_out) * cos(w * time)
let q_part = 2 * v(rf_out) * sin(w * time)
let span = 12 / 2.44g
let windows = 22
let settle_ns = vector(2)
let edges = vector(2)
let edges[0] = $&edge_low + 1n
let edges[1] = $&edge_high + 1n
let refs = vector(2)
let refs[0] = $lg_ref
let refs[1] = $hg_ref
let side = 0
while side < 2
  let settle_ns[side] = 0
  let k = 0
  while k < windows
    let t0 = edges[side] + k * span
    let t1 = t0 + span
    meas tran wi avg i_part from=$&t0 to=$&t1
    meas tran wq avg q_part from=$&t0 to=$&t1
    let off = abs(db(sqrt(wi^2 + wq^2) / 10m) - refs[side])
    if off > 0.5
      let settle_ns[side] = 1e9 * (t1 - edges[side])
    end
    let k = k + 1
  end
  let side = side + 1
end
let settle_low_ns = settle_ns[0]
let settle_high_ns = settle_ns[1]
let settle_max_ns = vecmax(settle_ns)
echo settle_low_ns = $&settle_low_ns
echo settle_high_ns = $&settle_high_ns
echo settle_max_ns = $&settle_max_ns

* supply current in each mode, over 24 cycles before the next edge
* Ld carries several mA of the tone, so the windows hold whole cycles.
let idd_ma_t = -1000 * vdd#branch
let t_high = $&edge_low - 24 / 2.44g
let t_low = $&edge_high - 24 / 2.44g
meas tran idd_hg_ma avg idd_ma_t from=$&t_high to=$&edge_low
meas tran idd_lg_ma avg idd_ma_t from=$&t_low to=$&edge_high
let idd_gap_pct = 100 * (idd_lg_ma - idd_hg_ma) / idd_hg_ma
echo idd_gap_pct = $&idd_gap_pct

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
