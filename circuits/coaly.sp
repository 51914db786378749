* Coaly top level: the three leaves and the off-core inductors

.include inductor.sp

.subckt coaly rf_in rf_out en iref vdd vss

* off-core inductors, Q = 10 at 2.44 GHz
xlg rf_in gi inductor l=6.2n
xls s vss inductor l=0.9n
xld vdd d inductor l=5.5n

xstage g s d casc rep vdd vss lna_stage
xtune gi g s d rf_out vdd vss lna_tuning
xbias en iref rep g casc vdd vss lna_bias

.ends coaly
