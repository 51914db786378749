Gain stage devices
==================

The gain stage, lna_stage, is an input row of 15 sg13_lv_nmos cells under a
cascode row of 15 more. Every cell has 5 fingers of 2 um at L = 0.13 um, uses
the kit's RF card (rfmode=1) and is an instance of its own. A replica pair
biases the input row at 0.030 mA/um. Every figure below is simulated and names
the run that made it. ``make size`` writes the sizing table, ``make cells``
writes the cells against fingers record, and the idle figures come from
``signoff sim signoff/coaly.toml idle`` at each corner.

Cells rather than fingers
-------------------------

The RF card gives each instance a gate resistance with two parts. One comes
from the gate fingers and falls as the width grows. The other is a fixed term
that every instance carries once, whatever its finger count. The sizing script
measures Re(1/y11) of a 20 um reference device split into n cells and fits it
to Rg = a + b/n. It finds a = 7.45 ohm and b = 38.99 ohm, with a largest
residual of 0.45 ohm (``make size``, tt, VGS 0.95 V, VDS 0.6 V, 10 GHz).

Scaled to the 150 um input row, the finger part is 0.99 ohm. The per-cell part
is b divided by the number of instances, so it is what the cell count decides:

=============================  ============  ==============  ===============
Input row                      Finger part   Per-cell part   Rg from the fit
=============================  ============  ==============  ===============
15 cells of 5 fingers (drawn)  0.99 ohm      2.60 ohm        3.59 ohm
5 cells of 15 fingers          0.99 ohm      7.80 ohm        8.79 ohm
one device of 75 fingers       0.99 ohm      38.99 ohm       39.98 ohm
=============================  ============  ==============  ===============

We simulated the whole circuit with each of these stages (``make cells``, tt,
schematic leaves, the ac and noise benches with the mixer stand-in). Both rows
change together, and the width, the replica and the 0.3 mA reference stay as
drawn, so the supply current is 4.684 mA in every case.

=============================  =========  =========  =================  ==============
Stage                          Gain       NF         Worst S11 in band  Re(1/y11)
=============================  =========  =========  =================  ==============
15 cells of 5 fingers (drawn)  16.43 dB   1.65 dB    -18.1 dB           9.57 ohm
5 cells of 15 fingers          16.31 dB   1.86 dB    -16.5 dB           14.07 ohm
one device of 75 fingers       15.39 dB   2.90 dB    -15.0 dB           42.16 ohm
=============================  =========  =========  =================  ==============

Gain and NF are at 2.44 GHz. Re(1/y11) is taken at the gate of lna_stage alone
and also holds the channel's input loss. The step from 15 cells to one device is 32.6 ohm, about 90 % of the 36.4 ohm that
the fit predicts at its own bias and frequency.

So the 15 cells save 1.04 dB of gain and 1.25 dB of NF against one 75-finger
device of the same width, and 3.1 dB of S11. Almost all of it is the input
row's. With only the input row as one device, gain falls by 1.17 dB and NF
rises by 1.16 dB. Taken as linear in Rg, the drawn row's own 3.6 ohm costs
about 0.05 of the noise factor, out of an F - 1 of 0.46. That is an estimate
from the two runs, because .noise reports the card's gate resistance together
with the channel.

Note that the cells must stay separate instances down to sign-off. signoff's
own extraction simulates every finger as a device of its own, which divides the
per-cell term by the finger count. We therefore sign the drawn stage off on our
own extracted netlist, with one transistor per drawn cell (``make extraction``
records both).

Why a cascode
-------------

The input cell at its bias has a large gate to drain share of its gate
capacitance. At tt, Cgd is 5.24 fF of a Cgg of 14.55 fF, so Cgd/Cgg is 0.360.
It stays between 0.353 and 0.363 at the other corners (``make size``, one cell
at 0.030 mA/um in the cascode's VGS1 and VDS1, 2.44 GHz).

With a ratio r = Cgd/Cgg, the gate sees Cgg (1 + r A), where A is the voltage
gain from the gate to the node on which Cgd lands. In Coaly the drain swings
27.7 V per incident volt, or 12.0 V per gate volt, at 2.44 GHz (``make cells``,
tt). For the 15 input cells, Cgg is 218 fF.

======================================  ======  =======================
Input row                               A       Gate capacitance
======================================  ======  =======================
common source, Cgd on the drain         12.0    218 fF x 5.32 = 1160 fF
under the cascode, Cgd on mid           1.59    218 fF x 1.57 = 343 fF
======================================  ======  =======================

The gain A on mid is from the same ac run. Lg resonates a total Ct of about
0.55 pF, which follows from the input resonance of 2.502 GHz with Lg and Ls
(8.1 nH) and Cdc (5 pF). Without the cascode, Ct would grow by about 0.82 pF to
about 1.37 pF, 2.5 times as much. This is a hand estimate, but it shows the
scale. The transconductance from the source, gm1 / (2 w0 Rs Ct), and the real
part of the input, gm1 Ls / Ct, would both fall by that factor, and both would
move with the drain's load from corner to corner.

The cascode also isolates the input from the tank and the mixer node. The
sizing script runs the 15 input cells between 50 ohm ports, alone as a
common-source stage and under the 15 cascode cells, with the same gate bias and
the drain at vdd (``make size``, 2.44 GHz):

=======  ==============================  ===============
Corner   Stage                           S21, S12
=======  ==============================  ===============
tt       common source                   12.3, -20.6 dB
tt       cascode                         11.2, -45.3 dB
ss_cold  common source                   13.0, -20.5 dB
ss_cold  cascode                         11.6, -47.6 dB
=======  ==============================  ===============

The cascode gives 25 to 27 dB more reverse isolation for 1.1 to 1.4 dB of S21
into 50 ohm. In the circuit, the least Rollett K from 0.1 to 20 GHz is 5.88
(sp bench of the sign-off run, ff_cold, extracted).

Why bias follows current density
--------------------------------

The replica is one input cell under one cascode cell whose gate is tied to
vdd. It sits in column 9, at the centre of the 18-cell input row, with input
cells on both sides and a dummy at each end of the row, so it sees the same
neighbours as the cells that it copies. The reference current of 0.3 mA is sunk
at rep, the replica's diode node, which drives the input gates through Rf, Cf
and Rb. The replica is one cell, so the mirror ratio is the cell count, 15, and
the input row carries 4.5 mA at the replica's density.

The sizing script chooses that density from three limits (``make size``):

===========================================  ==========================  =====================================
Quantity                                     Value                       Condition
===========================================  ==========================  =====================================
headroom limit, VDS1 >= VDSAT1 + 0.1 V       0.0307 mA/um                30 mV spare, binding at ss_cold
chosen density                               0.0300 mA/um                4.5 mA in 15 whole cells
gate-referred intercept                      0.84 V                      worst corner (ss_cold), limit 0.2 V
NFmin at the chosen density                  0.252 dB                    tt, VDS 0.6 V, 2.44 GHz
lowest NFmin                                 0.203 dB at 0.14 mA/um      same bench
NFmin given up                               0.049 dB
===========================================  ==========================  =====================================

Headroom is the binding limit. At ss_cold and 1.08 V the input cell needs
0.736 V of VGS1 at 0.030 mA/um, the cascode cell 0.750 V of VGS2, and VDS1 of
0.330 V is left, 34 mV beyond VDSAT1 + 0.1 V. The density of lowest NFmin,
0.14 mA/um, needs far more VGS1 than the stack can spare at 1.08 V. We give up
0.049 dB of NFmin at tt for the headroom. At the chosen density NFmin is 0.250
to 0.262 dB over the four corners.

The replica keeps that density as the threshold and the mobility move. A gate
held at tt's VGS1 of 0.642 V would instead let the density fall to 0.0109 mA/um
at ss_cold and rise to 0.0398 mA/um at ff_cold (``make size``, in the cascode).
With the replica, the idle bench measures the main current at each corner
(extracted stage and tuning, schematic bias, 0.8 to 1 us after enable):

=======  =====  =============  ============  ===================
Corner   VGS1   Main current   Density       Against 15 x iref
=======  =====  =============  ============  ===================
tt       0.645  4.384 mA       0.0292 mA/um  0.974
ss_hot   0.686  4.368 mA       0.0291 mA/um  0.971
ss_cold  0.737  4.319 mA       0.0288 mA/um  0.960
ff_cold  0.615  4.471 mA       0.0298 mA/um  0.994
=======  =====  =============  ============  ===================

VGS1 here is the replica's gate voltage (v_iref). The main current stays within
3.5 % over the corners, while VGS1 moves by 122 mV. It sits 0.6 to 4 % below 15
times iref. We expect most of that from the winding of Ls, whose drop (about
5 mV at 4.4 mA) lifts the input cells' source and which the replica does not
see.
