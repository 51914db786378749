* Coaly idle: supply current before and after enable, bias settling

.include ../circuits/coaly.sp
.include ../circuits/mixer_standin.sp

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 0.3m

* enable at 20 ns, then off for 30 ns from 1025 ns, 1 ns edges
ven en_drive 0 pwl(0 0 20n 0 21n {vdd} 1025n {vdd} 1026n 0 1055n 0 1056n {vdd})
ren en_drive en 1k

* high gain
vlg lg 0 0

* 50 ohm source, no signal
vs src 0 0
rs src rf_in 50

xdut rf_in rf_out en lg iref vdd 0 coaly

* At a relative tolerance of 1e-4 this deck ran for about ten minutes at ss_cold, once
* the parked dump cells were in. At 1e-3 it takes seconds, and the current, the iref
* headroom and the re-enable gap moved by at most 0.0003 % of the current (ss_cold,
* ff_cold).
.option reltol=1e-3

* mixer held static, lo from a 100 ohm driver
vlo lo_drive 0 {vdd}
rlo lo_drive lo 100
xmix rf_out lo 0 0 mixer_standin

.control
set num_threads=1
save vdd vdd#branch en iref xdut.g l.xdut.xls.lwind#branch
tran 0.1n 1360n 0 1n

let idd_ma_t = -1000 * vdd#branch
let main_ma_t = 1000 * l.xdut.xls.lwind#branch
let half_vdd = v(vdd)[0] / 2
meas tran en_edge_s when v(en)=$&half_vdd rise=1

* before enable
meas tran idd_off_ma avg idd_ma_t from=10n to=19n
let idd_off_ua = 1000 * idd_off_ma
echo idd_off_ua = $&idd_off_ua
meas tran vg_off_v avg v(xdut.g) from=10n to=19n

* settled current in two windows
let t300 = en_edge_s + 300n
let t500 = en_edge_s + 500n
let t800 = en_edge_s + 800n
let t1000 = en_edge_s + 1000n
meas tran idd_300_500ns_ma avg idd_ma_t from=$&t300 to=$&t500
meas tran idd_800_1000ns_ma avg idd_ma_t from=$&t800 to=$&t1000
let gap_pct = 100 * abs(idd_800_1000ns_ma - idd_300_500ns_ma) / idd_800_1000ns_ma

* idd_ma is read off a ramp that reaches 0.5 only at the end of the run, so this
* measure fails, and voids the run, when the windows differ by more than 0.5 %.
let gap_ramp = 0.6 * time / time[length(time) - 1] - 0.1
let idd_settled = 0 * time + (idd_300_500ns_ma + idd_800_1000ns_ma) / 2
meas tran idd_ma find idd_settled when gap_ramp=$&gap_pct

* main cells against 15 x iref, from the current in Ls
meas tran main_ma avg main_ma_t from=$&t800 to=$&t1000
let main_ratio = main_ma / (15 * 0.3)
echo main_ratio = $&main_ratio

* enable time, en edge to 90 % of the settled current
let idd_90 = 0.9 * idd_ma
meas tran t_90_s when idd_ma_t=$&idd_90 rise=1
let t_enable_ns = 1e9 * (t_90_s - en_edge_s)
echo t_enable_ns = $&t_enable_ns

* settling record
foreach delay 50 100 200 500 1000
  let t_read = en_edge_s + $delay * 1n
  meas tran idd_{$delay}ns_ma find idd_ma_t at=$&t_read
  meas tran vg_{$delay}ns_v find v(xdut.g) at=$&t_read
end

* iref pin, settled
meas tran v_iref avg v(iref) from=$&t800 to=$&t1000
let iref_headroom_v = v(vdd)[0] - v_iref
echo iref_headroom_v = $&iref_headroom_v

* re-enabled current against the first
* Read 150 to 300 ns after the second edge, soon after the settle switch has
* opened. The error of a switch that failed to close is largest there, and 300 to
* 500 ns after the edge it is already under 0.2 %.
meas tran en_return_s when v(en)=$&half_vdd rise=2
let t150 = en_return_s + 150n
let t300 = en_return_s + 300n
meas tran idd_reenabled_ma avg idd_ma_t from=$&t150 to=$&t300
meas tran vg_reenabled_v avg v(xdut.g) from=$&t150 to=$&t300
let reenable_gap_pct = 100 * (idd_reenabled_ma - idd_ma) / idd_ma
echo reenable_gap_pct = $&reenable_gap_pct
.endc
.end
