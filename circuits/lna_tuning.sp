* Coaly tuning capacitors and drain damping

.subckt lna_tuning gi g s d rf_out vdd vss

* input DC block, 5 pF
* Its reactance (about 0.8 nH worth at f0) is taken up in Lg.
xcdc gi g cap_cmim w=57.7u l=57.7u

* gate to source, 0.33 pF
* Ct sets both the input's transconductance and the gate swing per incident volt.
* With Cgs, Miller and wiring it gives Ct of about 0.64 pF, which Lg 6.8 nH
* resonates near 2.47 GHz. About 1 dB of gain is given up here for IIP3 at the
* slow corners, where the mixer's switch sets the intercept.
xcex g s cap_cmim w=14.6u l=14.6u

* drain tuning, 55 fF
* Trims the tank to 2.48 GHz with the cascode drain, Rd and Cc's shunt share.
xctune d vss cap_cmim w=6u l=6u

* coupling to the mixer node, 0.49 pF
* Series leg of the L-match, which lifts the mixer node (33 - j13 ohm) to about
* 660 ohm at d.
xcc d rf_out cap_cmim w=18u l=18u

* drain damping, 7.8 kohm
* About eight times the tank's 1 kohm loss resistance. K at tt hardly moves between
* five and fifteen times (7.0 to 6.2), so we lean toward gain.
xrd vdd d vss rppd w=1u l=30u

.ends lna_tuning
