Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from the bench named in the entry at the corner given.

Input resonance too high in the first cut
-----------------------------------------

The first cut put the S11 minimum at 2.67 GHz, at the edge of the sweep (ac, tt).
Ct was about 0.52 pF rather than the 0.68 pF estimated by hand, because Cgs of
the 150 um of cells at 0.03 mA/um is smaller than the hand figure. Lg was raised
to 7.4 nH, Cex lowered to 0.26 pF and Ls lowered to 0.7 nH, which puts the match
at 2.474 GHz with Re(Zin) at 50 ohm.

First-cut gain below budget
---------------------------

The first cut gave 14.4 dB of minimum gain over the band (ac, tt), against the
16 dB budgeted at tt. Cex was too large against Cgs, R' at the drain was about
480 ohm, and Rd sat at five times the tank's loss resistance. A smaller Ct, Ld of
6.5 nH with Cc of 0.49 pF (R' about 660 ohm) and Rd of 7.8 kohm give 16.35 dB.

Cell count at the headroom limit
--------------------------------

The sizing script first chose 13 cells at 0.0346 mA/um, the highest density
that kept VDS1 above VDSAT1 + 0.1 V at ss_cold. That left 10 mV, which the drop
across the winding of Ls and replica mismatch would use up. The script now
keeps 30 mV spare at the worst corner, which gives 15 cells at 0.030 mA/um.
