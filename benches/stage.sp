* Coaly stage: transconductance of lna_stage alone, biased from its replica

* supplies and reference
vdd vdd 0 {vdd}
iref vdd rep 0.3m

* gate fed from rep through a large resistor, signal through a large capacitor
rbias rep g 20k
vsig sig 0 dc 0 ac 1
csig sig g 100p

* starting guess for the operating point only, near the replica's level (0.64 to 0.73 V
* over the corners)
* Without it ngspice falls back to gmin stepping on every extracted device, which took
* 95 s at ss_cold against 9 s with it, for the same gm to the printed digit.
.nodeset v(g)=0.7

* source to ground, high gain: both cascode groups at vdd, dump cells off
* The drain is held at vdd by a source whose current is the output.
vcasc casc 0 {vdd}
vdump casc_lg 0 0
vd vdd d 0

xdut g 0 d casc casc casc_lg rep vdd 0 lna_stage

.control
set num_threads=1
op
let main_ma = 1000 * i(vd)
echo main_ma = $&main_ma
let vrep_v = v(rep)
echo vrep_v = $&vrep_v

ac lin 3 2.43g 2.45g
let gm = mag(i(vd) / v(g))
meas ac gm_s find gm at=2.44g
let gm_ms = 1000 * gm_s
echo gm_ms = $&gm_ms
.endc
.end
