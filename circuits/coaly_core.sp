* Coaly core: the three drawn leaves, without the off-core inductors

.include lna_stage.sp
.include lna_tuning.sp
.include lna_bias.sp

.subckt coaly_core gi rf_out en lg iref s d vdd vss

* iref is the replica's diode node
xstage g s d casc casc_hg casc_lg iref vdd vss lna_stage
xtune gi g s d rf_out vdd vss lna_tuning
xbias en lg iref g casc casc_hg casc_lg vdd vss lna_bias

.ends coaly_core
