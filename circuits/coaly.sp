* Coaly top level: the three leaves and the off-core inductors

.include inductor.sp

.subckt coaly rf_in rf_out en lg iref vdd vss

* off-core inductors, Q = 10 at 2.44 GHz
* Ls sets Re(Zin) to 50 ohm with the windings' losses included.
* Lg resonates Ct and Cdc 1.5 % above 2.44 GHz.
* Ld sets the tank's loss resistance (about 840 ohm) against R' of about 660 ohm,
* and resonates the two cascode rows' drains with Ctune.
xlg rf_in gi inductor l=6.8n
xls s vss inductor l=0.79n
xld vdd d inductor l=5.5n

* iref is the replica's diode node
xstage g s d casc casc_hg casc_lg iref vdd vss lna_stage
xtune gi g s d rf_out vdd vss lna_tuning
xbias en lg iref g casc casc_hg casc_lg vdd vss lna_bias

.ends coaly
