* Coaly tuning capacitors and drain damping

.subckt lna_tuning gi g s d rf_out vdd vss

* input DC block, 5 pF (57.7 um square)
* Its 13 ohm of reactance is taken up in Lg.
xcdc gi g cap_cmim w=57.7u l=57.7u

* gate to source, 0.3 pF
* Sets Ct with Cgs, so Lg stays near 6 nH and Rg's noise is diluted.
xcex g s cap_cmim w=14.1u l=14.1u

* drain tuning, 0.1 pF
* Trims the tank with the cascode drain and Cc's share to resonate 1.5 % above 2.44 GHz.
xctune d vss cap_cmim w=8.2u l=8.2u

* coupling to the mixer node, 0.6 pF
* Series leg of the L-match that lifts the mixer node to about 600 ohm at d.
xcc d rf_out cap_cmim w=20u l=20u

* drain damping, about 4.2 kohm
* Five times the tank's own loss resistance: holds down the Q for stability.
xrd vdd d vss rppd w=1u l=16u

.ends lna_tuning
