* Coaly bias: casc_hg settle of lna_bias alone after lg falls

vdd vdd 0 {vdd}

* enable from 10 ns, low gain until lg falls at 600 ns, 1 ns edges
.param edge=600n stop=900n
.csparam edge={edge} stop={stop}
ven en 0 pwl(0 0 10n 0 11n {vdd})
vlg lg 0 pwl(0 {vdd} {edge} {vdd} {edge + 1n} 0)

* rep held near the replica's level (0.64 to 0.73 V over the corners)
vrep rep 0 0.7

* the 24 high-gain cascode gates, 0.24 pF on our own extracted lna_stage at tt with
* casc_hg at vdd (small-signal, 5 to 20 MHz)
ccells casc_hg 0 0.24p

xdut en lg rep g casc casc_hg casc_lg vdd 0 lna_bias

.control
set num_threads=1
tran 0.1n $&stop
meas tran final_v find v(casc_hg) at=$&stop
meas tran start_v find v(casc_hg) at=$&edge

* settle: the last time casc_hg is more than 1 % of its final level away from it
let band = 0.01 * final_v
let off = abs(v(casc_hg) - final_v) - band
meas tran last_out when off=0 cross=last
let settle_ns = 1e9 * (last_out - edge)
echo settle_ns = $&settle_ns
.endc
.end
