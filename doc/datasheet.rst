Coaly datasheet
===============

Coaly is a 2.4 GHz low-noise amplifier for IHP SG13G2. It is an inductively
degenerated cascode of 1.2 V sg13_lv_nmos cells with the kit's RF card
(rfmode=1), and it drives the RF node of a single-balanced nMOS passive mixer
rather than 50 ohm. The gate, source and load inductors (Lg 6.8 nH, Ls 0.79 nH,
Ld 5.5 nH, Q of 10) sit outside the core.

The core has three blocks:

============  ==========  ===========================================================
Block         View        Contents
============  ==========  ===========================================================
lna_stage     drawn       15 input cells under two rows of 15 cascode cells, every
                          cell 5 fingers of 2 um, the replica (one input cell under
                          two cascode cells) at the centre of the rows, two dummies,
                          24 dump cells above the rows for low gain, with Rdump and
                          Cdump
lna_tuning    drawn       Cdc, Cex, Ctune and Cc as cap_cmim, Rd as one rppd
lna_bias      drawn       replica filter to the gate, enable buffer, the three
                          cascode gate drives with the gain-mode selects and the
                          park level, settle switch
============  ==========  ===========================================================

The input cells carry 4.5 mA at 0.030 mA/um, set by a replica of one input cell
that sinks the 0.3 mA reference. The cascode has two cells over each input cell,
so it runs at half that density and leaves the input cells more headroom. The
gate is driven through Lg and Cdc, and Cex from gate to source sets the input's
total capacitance so that Ls gives 50 ohm of real input impedance at the
resonance. The drain tank is Ld with Ctune, Rd damps it, and Cc lifts the mixer
node to about 660 ohm at the drain. Enable switches the cascode gates, while the
replica and its filter stay biased. In low gain 24 of the 30 cascode cells hand
their current to dump cells on vdd, and the gain steps down by 14 dB.

Where a figure below cites the sign-off run of 2026-12-26, it is the
``signoff run signoff/coaly.toml`` of the CI run of commit d7356e3 on a clean
clone (README, Results), in which every transistor is simulated from layout. The records cite their own make
targets.

The three blocks are drawn and placed side by side in the assembled core,
coaly_core, which is 279.2 by 105.2 um (``python3 layout/plot_layout.py``).
lna_tuning sits west of the stage and lna_bias east of it, with short straps
for g, s, d, the cascode lines, rep and the supplies. The off-core inductors
connect at the core's own pins: Lg from rf_in to gi on the west edge, Ls from s
to vss on the south edge and Ld from vdd to d on the north edge. The core is
delivered with a LEF abstract written by Magic (``make lef``) and an xschem
symbol, xschem/coaly.sym, whose netlist brings the whole circuit with it.

.. image:: layout_coaly_core.png

======  ======  ===========  ==========================================================
Pin     Edge    Layer        Connection
======  ======  ===========  ==========================================================
gi      west    TopMetal1    gate side of Lg, whose other end is rf_in
s       south   Metal5       source side of Ls, whose other end is vss
d       north   TopMetal1    drain side of Ld, whose other end is vdd
rf_out  north   Metal5       the mixer's RF node
en      south   Metal4       enable
lg      north   Metal4       low gain
iref    south   Metal4       reference current
vdd     north   TopMetal1    supply
vss     south   Metal4       ground
======  ======  ===========  ==========================================================

The straps add 4.6 fF on g, 4.1 fF on s and 16.0 fF on d at tt, and on the
assembly's extraction the gain is 0.13 to 0.19 dB below that of the three blocks
extracted alone (*Coaly assembled*, ``make assembly``).

Pins
----

=======  =========  ===================================================================
Pin      Direction  Meaning
=======  =========  ===================================================================
rf_in    input      RF input from a 50 ohm source, DC-blocked inside by Cdc
rf_out   output     to the mixer's RF node, AC-coupled by Cc
en       input      enable, active high, CMOS levels of vdd
lg       input      low gain, active high, CMOS levels of vdd
iref     input      reference current of 0.3 mA into the replica's diode node
vdd      supply     1.08 to 1.32 V
vss      ground
=======  =========  ===================================================================

Operating conditions
--------------------

Coaly runs from one supply of 1.08 to 1.32 V over -40 to 85 C. It is signed off
at the four corners below. The slow corners run at the low supply with the
kit's wcs passives and the fast one at the high supply with bcs passives
(passives here means the res, cap and hbt corners together).

=======  =======  ======  ===========  ========
Corner   Process  vdd     Temperature  Passives
=======  =======  ======  ===========  ========
tt       tt       1.2 V   27 C         typical
ss_hot   ss       1.08 V  85 C         wcs
ss_cold  ss       1.08 V  -40 C        wcs
ff_cold  ff       1.32 V  -40 C        bcs
=======  =======  ======  ===========  ========

The ranges also allow six crossings of these, such as slow transistors with
bcs passives or the fast corner hot at 1.08 V. Every bench was run once at each
of them and every row of the specification is met there (``make crossings``,
recorded in *Coaly at the corner crossings*, 2026-12-26).

Every figure takes vss as the RF ground of the source, Ls and the mixer, with
no inductance between them, and vdd decoupled to vss at Ld. Inductance that
Ls's return shares with the rest of the chip's ground, such as one bond wire,
can make the stage oscillate, and a supply bond wire with only the core's own
Cdump takes the gain below the specification's 12 dB.

The two control inputs must be driven as below.

=======  =====================================================================
Input    Condition
=======  =====================================================================
iref     0.3 mA, sunk by the pin, from a source that still holds it with the
         pin 0.347 V below vdd
en       CMOS levels of vdd, high to enable and low (vss) to disable
lg       CMOS levels of vdd, high for low gain and low for high gain
=======  =====================================================================

The iref pin is the replica's diode node, so its voltage is the replica's gate
voltage and nothing else sits in series with it. It comes closest to vdd at
ss, 1.08 V and -40 C, with wcs and bcs passives alike, 0.347 V below vdd (idle
bench, sign-off run of 2026-12-26 and *Coaly at the corner crossings*). At tt it
sits at 0.641 V, 0.559 V below vdd, and at ff_cold 0.707 V below vdd (same
sign-off run). An on-chip pMOS source on vdd that needs 0.3 V
therefore stays saturated at every corner and crossing that was run. en drives one small inverter of
lna_bias, and the benches drive it through 1 kohm with 1 ns edges.

Bias and enable
---------------

The input cells mirror the replica 15 to 1, so 0.3 mA at iref sets 4.5 mA in
the stage. The replica's voltage reaches the input gate through Rf, Cf and Rb,
which filter its noise. en switches only the cascode gates. When en is low the
enable buffer pulls casc to vss, the park level falls to vss with it, and the
stage carries no current, while the replica and its filter stay biased. When en
rises, the gates of the groups that the mode selects charge through their Rcas
into their Ccas in about 10 ns, and a settle switch ties g to rep for about
100 ns after the edge, so the gate keeps its bias while the input cells leave
triode.

======================================================  ========  ============================
Figure                                                  Value     Corner
======================================================  ========  ============================
Supply current, enabled (vdd pin and iref)              4.673 mA  tt
Supply current, enabled, worst of 16 mismatch samples   4.956 mA  tt
Supply current, disabled (vdd pin and iref)             0.300 mA  tt
Enable time, en edge to 90 % of the supply current      19.1 ns   tt
Enable time, en edge to 90 % of the supply current      29.3 ns   ss_hot, the slowest corner
Current after a 30 ns disable against the first enable  0.081 %   tt, the worst sign-off corner
======================================================  ========  ============================

Every figure in the table comes from the idle bench on our own extracted
netlist, in high gain, in the sign-off run of 2026-12-26.

The disabled current is the reference itself, which keeps the replica biased so
that the stage enables in tens of nanoseconds. A system that wants no current
at all turns its reference off as well. The enable time above then no longer
holds, because the gate must first settle through Rb. The re-enable figure shows that a short disable is followed by
the same settling as a long one, because the settle delay is emptied within a
few nanoseconds of en falling.

Modes
-----

lg selects the gain. In high gain all 30 cascode cells carry the stage's
current to d. In low gain 24 of them are parked and 24 dump cells beside them
take their current into vdd, so 6 of the 30 stay on d and the gain steps down
by 20 log(30/6) = 14.0 dB. The step is made after the input cells, so their
bias, the supply current and the input match do not depend on the mode. The
dump cells' drains return through Rdump (about 40 ohm), which centres the step
on its design value, and Cdump (2.9 pF from vdd to vss beside them) returns
their share of the RF current on the spot. The model of lna_stage is a model
of high gain, where the model rows are, so low gain is judged on the
transistors alone.

A group that is off has its gate parked one threshold above vss by a diode in
lna_bias rather than at vss. The drain can then swing well above vdd without
exceeding 1.65 V from a parked cell's drain to its gate. Each group's gate
follows its select through its own Rcas and Ccas, in about 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - High gain
     - Low gain
     - Corner
   * - Gain at 2.44 GHz
     - 15.22 dB
     - 1.17 dB
     - tt
   * - Step at 2.44 GHz, against 14.0 dB
     - 
     - 13.78 to 14.44 dB
     - ss_hot to ff_cold
   * - Least gain, 2.40 to 2.48 GHz
     - 14.95 dB (tt)
     - 0.81 dB (ff_cold)
     - worst corner
   * - Worst S11, 2.40 to 2.48 GHz
     - -17.9 dB (ff_cold)
     - -14.1 dB (ff_cold)
     - worst corner
   * - Noise figure at 2.44 GHz
     - 2.21 dB (ss_hot)
     - 7.79 dB (ss_hot)
     - worst corner
   * - Least Rollett K, 0.1 to 20 GHz
     - 6.65 (ff_cold)
     - 85.3 (ss_hot)
     - worst corner
   * - Supply current at 1.2 V
     - 4.673 mA
     - 0.18 % lower
     - tt; the gap at ss_hot, the worst corner
   * - IIP3 at 2.44 GHz
     - -11.40 dBm (ss_cold, model)
     - +4.42 dBm (tt), +6.75 dBm (ff_cold)
     - worst corner; low gain on transistors
   * - Input P1dB
     - -19.6 dBm (ff_cold, record before the mode)
     - -4.7 dBm (ff_cold)
     - worst corner
   * - Largest safe input, gate and drain-source pairs
     - -13.5 dBm (record before the mode)
     - -7.5 dBm (ff_cold)
     - worst corner
   * - Compression at a -10 dBm tone
     - 
     - 0.06 dB (ff_cold)
     - worst corner
   * - Least stress margin on the gate and drain-source pairs at a -10 dBm tone
     - 
     - 0.206 V (ff_cold)
     - worst corner

The mode bench toggles lg under a -30 dBm tone and times each edge until the
gain stays within 0.5 dB of the new mode's. The change into low gain is the
slower one, because the high-gain group's line must come down to the park
level, and it takes at most 73.8 ns (ss_hot). The way back takes at most
29.5 ns. The device peaks through both changes leave 0.274 V of margin
(ff_cold).

Stability
---------

With an ideal ground and supply, Coaly is unconditionally stable with the mixer
in place. Between 50 ohm ports, with port 2 on the mixer's RF node and the
mixer stand-in loading it, Rollett's K is at least 6.65 (ff_cold) and
abs(delta) at most 0.664 (ss_hot) from 0.1 to 20 GHz at every sign-off corner
(sp bench, sign-off run of 2026-12-26). In low gain K is at least 85.3 and
abs(delta) at most 0.664 (sp_lg bench). At the crossings K stays at 5.92 or
more and abs(delta) at 0.656 or less (*Coaly at the corner crossings*). No
block biases itself (the replica is fed from iref), so there is no start-up
state to show.

Verilog-A model of lna_stage
----------------------------

The specification holds IIP3 and the model's own gain on a Verilog-A model of
the gain stage (model/lna_stage.va), compiled by OpenVAF. The model bench
(benches/model.py) fits it at each corner, then runs the whole circuit with the
model in place of the transistors and compares the gain at 2.44 GHz. The model
keeps lna_stage's ports (g, s, d, casc, rep, vdd and vss), so the rest of the
circuit is unchanged. It is a model of high gain: the wrapper that holds it
joins casc and casc_hg, whose groups are both on then, and leaves casc_lg to
the parked dump cells, whose capacitance on the cascode node the fit takes in.
In the sign-off run of 2026-12-26 its gain is within 0.01 to 0.04 dB of the
transistors' at the four corners, and at most 0.09 dB away at the crossings,
against the specification's 0.5 dB and our own 0.2 dB. Its parts, and what each
is fitted from, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Part
     - Form
     - Fitted from
   * - gate
     - Rg to an internal gate, with Cgs to s, Cgm to the cascode node, Cgb to
       vss and Cgd to d
     - Y parameters of the stage from 0.24 to 9.8 GHz, 2.44 GHz weighted
       double
   * - input cells
     - channel current from the cascode node to s, I0 + gm v + gm2 v^2 +
       gm3 v^3 of the internal gate voltage less a body term, times a soft
       knee in V(d) - V(casc), with an output conductance
     - gm from the Y parameters, so that y21 holds at 2.44 GHz; gm2 and gm3
       from a DC sweep of the gate (+-50 mV, degree 5) in their ratio to gm;
       the knee from a DC sweep of the drain from 0.2 V up
   * - cascode
     - current from d into the cascode node, a smooth square law of its gate
       and source voltages, through an internal node that delays it by tau
     - Y parameters (its two conductances and tau), its curve from I0
   * - cascode node and drain
     - capacitances around the cascode node, casc, d and s, and gout from d
       to s
     - Y parameters
   * - noise
     - channel current into the cascode node, gate current rising as f^2,
       and Rg's own thermal noise
     - .noise of the stage with the gate and drain shorted
   * - rep
     - ispec ln(1 + exp((v - vth) / vslope))^2, through iref at the
       transistors' V(rep)
     - DC sweep of rep

The cascode node carries the cascode's delay, whose pole the fit puts at 15.8 to
18.3 ps with the parked dump cells on it (10.8 to 12.4 ps before the low-gain
mode), and y21 then lands within 0.03 % of the transistors' at 2.44 GHz (model
bench, every corner). The drain sweep starts at 0.2 V, because below it the
parked dump cells turn on and feed d from vdd through the cascode cells in
reverse, which no knee describes. The drain comes no lower than about 0.5 V at
the input P1dB. The stage alone is fitted at the operating point
of the whole circuit, so every corner has its own parameters. The model circuit
is coaly.sp with xstage pointed at a wrapper named lna_stage_model, which holds
exactly one instance of the model. Note that nothing may define a second
lna_stage: ngspice keeps the first definition, and the model circuit would
quietly run the transistors.

The polynomial is meant for small signals. It does not compress as the
transistors do, so we take P1dB and the largest safe input from the
transistors only.

Linearity and device stress
---------------------------

The two-tone test and a single-tone sweep ran on the transistors at the four
sign-off corners and at the slow crossing with bcs passives at -40 C
(``make twotone``, 2026-12-25, own extracted netlist, *Coaly linearity on
transistors and on the model*). That record was made on the design before the
low-gain mode, in high gain, and has not been renewed: with the parked dump
cells in place ngspice takes steps of about 1 ps at a relative tolerance of
1e-4, and a single run at ff_cold did not finish in 19 minutes. The table below
is that record's. On the present design the model bench gives IIP3 of -6.98,
-9.96, -11.40 and -4.45 dBm at tt, ss_hot, ss_cold and ff_cold (sign-off run of
2026-12-26), 0.16 to 0.62 dB under the model's figures in the table. On the
design of commit 373923d, with the mode and lna_bias still a schematic, the
transistors' two-tone at tt gave -4.88 dBm at -40 dBm per tone against -5.27 dBm
in the table (one run, reltol 1e-4). IIP3 is from the worse IM3 product with -40 dBm
per tone at 2.435 and 2.445 GHz, and the model beside it is fitted at the same
corner as the model bench fits it. The test also runs at -34 and -28 dBm per
tone, and the IM3 slope between neighbouring levels tells over which range the
intercept holds.

===========  =================  ==============  ===========  ==========  ==================  ==========================
Corner       IIP3, transistors  IM3 slope       IIP3, model  Input P1dB  Largest safe input  First device at its limit
===========  =================  ==============  ===========  ==========  ==================  ==========================
tt           -5.27 dBm          2.85 and 2.93   -6.38 dBm    -14.4 dBm   -3.6 dBm            cascode cells, VDS
ss_hot       -9.43 dBm          2.99 and 3.10   -9.73 dBm    -8.2 dBm    -8.9 dBm            cascode cells, VDS
ss_cold      -10.87 dBm         3.09 and 3.13   -11.24 dBm   -9.1 dBm    -12.3 dBm           cascode cells, VDS
ff_cold      -3.24 dBm          3.74 and 5.97   -3.83 dBm    -19.6 dBm   -12.6 dBm           cascode cells, VDS
ss_cold_bcs  -9.61 dBm          3.06 and 3.00   -9.90 dBm    -11.6 dBm   -13.5 dBm           cascode cells, VDS
===========  =================  ==============  ===========  ==========  ==================  ==========================

The slopes are in dB per dB, from -40 to -34 and from -34 to -28 dBm per tone.
At tt and at the slow corners both lie within 0.15 of 3, so the intercept holds
from -40 to -28 dBm per tone and moves by at most 0.7 dB over that range. At
ff_cold the IM3 rises 3.74 dB per dB and then 5.97 dB per dB, and the
intercept taken at -34 and -28 dBm is -5.46 and -14.48 dBm. The -3.24 dBm
quoted there holds at -40 dBm per tone alone, where the stage's third-order
term cancels part of the mixer switch's. At ff_cold the usable linearity is set
by drain compression instead: input P1dB is -19.6 dBm, about 16 dB below the
-40 dBm intercept, where a third-order term alone would put it about 10 dB
below. The model is within 1.12 dB of the transistors at -40 dBm at every
corner.

The specification's -12 dBm is held on the model and met at every corner, with
0.60 dB to spare at ss_cold (sign-off run of 2026-12-26). Our own aim of -9 dBm is met at tt and ff_cold
only. At the slow corners the intercept is not the gain stage's: *Where the
IIP3 comes from* (``make diagnosis``, 2026-12-25, on the design before the
low-gain mode) runs the same test with the
model's nonlinear terms removed and gets within 0.7 dB of the fitted model,
and with the mixer stand-in's on switch as a resistor it gets -2.0 dBm at
ss_cold and -0.9 dBm at ss_hot. The on switch's gate sits at vdd, 1.08 V at
the slow corners, and the gain to the mixer node sets how hard it is driven.
A mixer whose LO swings further, or a little less gain, buys IIP3 there dB for
dB. The design failures note on the slow corners gives the three attempts that
were made.

The largest safe input is the highest single-tone input at which every MOS that
the signal reaches, on or off, holds the SG13G2 Process Specification's limits
(Section 2.1): abs(VGS) and abs(VGD) at most 1.65 V and abs(VDS) at most 1.8 V,
as peaks over the run. The tone is ramped up over 10 ns and held for 320 ns,
and a run in which a pair near its limit was still rising is refused. The bulk
pairs are not held to a limit. At a -10 dBm tone in low gain the cascode cells'
drain-to-bulk voltage passes the 1.6 V of the kit's model cards (VDB_MAX) at tt
and ff_cold. At small inputs the closest device is the mixer stand-in's on
switch, whose gate at vdd faces an RF node near ground. From -18 to -12 dBm on,
depending on the corner, the cascode cells' VDS takes over, because the drain
swings up while the cascode node swings down. At the slow corners the gain
first expands by up to 1.6 dB (ss_cold, -16 dBm) as the rectified tone lifts
the gate bias. In high gain Coaly therefore takes inputs up to about -13.5 dBm
at the worst corner (the slow crossing with bcs passives), short of the -10 dBm
at which a Bluetooth receiver must still work, and the low-gain mode serves
there. In low gain the tran_lg bench holds a -10 dBm tone at every sign-off
corner with at most 0.06 dB of compression (ff_cold) and 0.206 V of stress
margin on the gate and drain-source pairs (ff_cold). The low-gain record
(``make twotone-low-gain``, 2026-12-26, *Coaly linearity on transistors* in low
gain, lna_bias from its schematic) gives IIP3 of +4.42 dBm at tt and +6.75 dBm
at ff_cold at -31 dBm per tone, input P1dB of -0.1 and -4.7 dBm, and a largest
safe input of -4.4 and -7.5 dBm. In low gain the first device at its limit is a
parked cascode cell (VGD), and at ff_cold the drain compresses early, as in
high gain. At ss_cold the two-tone run was refused because IM3 lay within 10 dB
of the spectrum's floor, so that corner has no figures in the record
(signoff/pending).

The tran bench prints the same margin at its -40 dBm tone at every sign-off
corner, and a row of our own holds it above zero: the least is 0.312 V at
ff_cold, set by the mixer stand-in's on switch (sign-off run of 2026-12-26).

.. image:: plots/twotone.png
.. image:: plots/compression.png

Full band
---------

Gain, S11 and NF from 0.1 to 20 GHz at tt in both modes (``make fullband``,
recorded in *Coaly from 0.1 to 20 GHz*, 2026-12-25, own extracted netlist, with
lna_bias still a schematic). In
high gain the least gain in the band is 14.98 dB, the worst S11 -21.66 dB and
the worst NF 1.81 dB. The gain peaks at 15.40 dB at 2.38 GHz and is 3 dB down
at 2.12 and 2.70 GHz. In low gain the least gain in the band is 0.98 dB, the
worst S11 -16.50 dB and the worst NF 6.91 dB. The low-gain curve lies 14.0 to
14.1 dB under the high-gain one in the band and 8 to 13 dB under it from 1 to
20 GHz. Its S11 minimum moves up from 2.45 to 2.56 GHz, because the drain's
swing, part of which feeds back to the gate, is 14 dB smaller.

The same sweep runs on the model circuit at tt and at ss_cold, in high gain.
At tt and 2.44 GHz the model is 0.02 dB high in gain and 0.07 dB low in NF, and
its input resonance lands at 2.438 GHz against the transistors' 2.453 GHz. Away
from the band the model's gain stays within 1 dB of the transistors' at 5, 10
and 20 GHz. The plots show the model at tt dashed and low gain dotted; the NF
plot is of high gain.

.. image:: plots/fullband_gain_s11.png
.. image:: plots/band_gain_s11.png
.. image:: plots/fullband_nf.png

Gain stage devices
------------------

The gain stage is an input row of 15 sg13_lv_nmos cells under two cascode rows
of 15 more each, with 24 dump cells above them for low gain. Every cell has 5
fingers of 2 um at L = 0.13 um, uses the kit's RF card and is an instance of
its own. ``make size`` writes the sizing table and ``make cells`` the record
*Cells against fingers*. That record was made on the stage before the low-gain
mode and has not been renewed, because its script rewrites the cascode row as
one group and refuses the grouped rows of the stage as it stands.

Cells rather than fingers
~~~~~~~~~~~~~~~~~~~~~~~~~

The RF card gives each instance a gate resistance with two parts. One comes
from the gate fingers and falls as the width grows. The other is a fixed term
that every instance carries once, whatever its finger count. The sizing script
measures Re(1/y11) of a 20 um reference device split into n cells and fits it
to Rg = a + b/n. It finds a = 7.45 ohm and b = 38.99 ohm, with a largest
residual of 0.45 ohm (``make size``, tt, VGS 0.95 V, VDS 0.6 V, 10 GHz).

Scaled to the 150 um input row, the finger part is 0.99 ohm. The per-cell part
is b divided by the number of instances, so it is what the cell count decides:


=======================  =========  ===============  ===========  =============
Input row                Instances  Per-cell part    Finger part  Rg of the row
=======================  =========  ===============  ===========  =============
15 cells of 5 (drawn)    15         2.60 ohm         0.99 ohm     3.59 ohm
5 cells of 15            5          7.80 ohm         0.99 ohm     8.79 ohm
one device of 75         1          38.99 ohm        0.99 ohm     39.98 ohm
=======================  =========  ===============  ===========  =============

*Cells against fingers* (``make cells``, 2026-12-25, tt, schematic leaves) runs
the whole circuit with the stage written each of these ways. Every variant
keeps the drawn width of each row (150 um of input cells, 300 um of cascode
cells), the replica and the 0.3 mA reference, so the bias is the same.
Re(1/y11) is taken on the stage alone.

=====================================  ========  =======  =================  ===========
Stage                                  Gain      NF       Worst S11 in band  Re(1/y11)
=====================================  ========  =======  =================  ===========
15 and 30 cells of 5 (drawn)           14.75 dB  1.68 dB  -19.9 dB           9.83 ohm
5 and 10 cells of 15                   14.50 dB  1.89 dB  -18.0 dB           14.41 ohm
input row as one device of 75          13.26 dB  2.85 dB  -15.3 dB           43.08 ohm
=====================================  ========  =======  =================  ===========

Against the input row as one 75-finger device (and the cascode rows as two),
the cells save 1.49 dB of gain, 1.17 dB of NF and 4.6 dB of S11 in the band.
Nearly all of it comes from the input row: with the input row alone as one
device, gain falls by 1.00 dB and NF rises by 1.11 dB. Re(1/y11) grows by
33.2 ohm, about 91 % of the 36.4 ohm that the fit predicts, since the fit was
made at 10 GHz and a VGS of 0.95 V.

Cgd/Cgg calls for a cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At its bias an input cell has a Cgd/Cgg of about 0.36 at every corner, from
0.351 at ff_cold to 0.361 at ss_hot (sizing table, *Input cell at its bias*,
2.44 GHz). That is a large share, and it would tie the input to the load in a
common-source stage. With the tank on its drain the stage swings d about 11 V
per gate volt (*Cells against fingers*, swings in the drawn stage), so without
the cascode Cgd would be multiplied about 12 times and the input capacitance
would come to about five times Cgg by hand. The input match would then follow the load, which moves
over corners with the mixer switch's on-resistance. The sizing script also
measures the reverse isolation of the 15 cells at tt: S12 is -20.6 dB as a
common-source stage.

Under the cascode rows the input cells' drain (mid) moves only 1.64 V per gate
volt, so Cgd is multiplied about 2.6 times and the input capacitance stays near
1.6 times Cgg. S12 falls to -44.1 dB at tt and -47.1 dB at ss_cold. The price is
1.0 dB of S21 in the same two-port (11.2 against 12.2 dB at tt) and the
headroom of a second device, which the cascode's width and the choice of
density below allow for.

Bias follows current density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input cells' gm/ID, noise and headroom all follow their current density, so
the bias holds the density rather than a gate voltage. The replica is one input
cell under two cascode cells, fed with 0.3 mA, so the input cells run at its
0.030 mA/um at every corner. The sizing script chose that density just below
its headroom limit of 0.0307 mA/um, where VDS1 stays 0.1 V plus 90 mV above
VDSAT1 at ss_cold. At the replica's bias NFmin of one cell stays between 0.245
and 0.258 dB over the four corners (sizing table, *Input cell at its bias*).

A fixed gate voltage would not hold it. With tt's VGS1 of 0.638 V held at every
corner, the same table gives the densities below.

=======  ============================  =========================
Corner   Density at a VGS1 of 0.638 V  Current of the 150 um row
=======  ============================  =========================
tt       0.0300 mA/um                  4.5 mA
ss_hot   0.0213 mA/um                  3.2 mA
ss_cold  0.0107 mA/um                  1.6 mA
ff_cold  0.0396 mA/um                  5.9 mA
=======  ============================  =========================

At ss_cold the input cells would carry about a third of their current and lose
gm with it. At ff_cold they alone would draw 5.9 mA, more than the 5.5 mA that
the specification allows the whole circuit at tt.

Cascode width
~~~~~~~~~~~~~

The cascode's gate sits at vdd, so the input cells' drain sits one VGS2 below
it, and at ss_cold and 1.08 V that leaves little for VDS1. With one cascode cell
over each input cell, the input cells kept only 34 mV beyond VDSAT1 + 0.1 V
there, and the stack's third-order coefficient had the opposite sign from tt's.
The sizing script's table *Cascode width at the cold slow corner* gives both
against the cascode's width and the density.

=====================  ======================  ==============================
Cascode cells a cell   VDS1 - VDSAT1, ss_cold  gm3 of the stack, ss_cold
=====================  ======================  ==============================
1                      134 mV                  -5.04 mA/V^3 a cell
2 (drawn)              193 mV                  -0.75 mA/V^3 a cell
3                      222 mV                  +0.29 mA/V^3 a cell
=====================  ======================  ==============================

Two cascode cells over each input cell, at 0.030 mA/um, give the input cells
93 mV beyond VDSAT1 + 0.1 V at ss_cold. The gate-referred intercept of the stack,
sqrt(4/3 gm/abs(gm3)), is then 1.24, 1.34, 2.20 and 0.86 V at tt, ss_hot,
ss_cold and ff_cold. The second row costs about 0.5 dB of gain through the
capacitance it adds at the drain, which Ld of 5.5 nH instead of 6.5 nH takes
up. The replica's own cascode is scaled with the rows, so its input cell sees
the same drain voltage as the input cells.

Planted faults
--------------

Five deliberate slips are kept as patches in tests/faults/, each headed as a
deliberate test bug. They are the [[fault]] entries of signoff/coaly.toml and
signoff/coaly_core.toml. Every sign-off run plants each one in a copy of the
project, rebuilds what the patch touches and reruns the check that it is aimed
at, which must turn from passing to failing. A crash does not count as a
catch. The layout fault rebuilds the GDS, and the circuit faults rebuild the
whole chain from the GDS to our own extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Patch
     - Slip
     - Caught by
   * - input_cell_as_dummy
     - one input cell drawn with the dummies' wiring
     - LVS (coaly_core)
   * - source_on_vss
     - the stage's source pin on vss in coaly.sp
     - S11 (coaly)
   * - replica_three_fingers
     - the replica's input cell drawn and netlisted with 3 fingers instead of
       5, in both views
     - model IIP3 (coaly)
   * - replica_one_finger
     - the replica cells drawn and netlisted as one finger of 2 um, in both
       views
     - not caught, a listed miss
   * - dump_select_inverted
     - the dump group's select gate in lna_bias wired to lgb instead of lg
     - low-gain step (coaly)

With the source on vss, Ls no longer degenerates the input cells and S11 rises
to -3.0 dB at ff_cold. With the replica's input cell at 3 fingers, the mirror
ratio becomes 25, the stage carries about 7.5 mA, and the model's IIP3 falls to
-12.56 dBm at ss_cold. With the dump select inverted, the dump cells turn on
beside the high-gain cells in high gain and both groups are off in low gain, so
the step comes out 18.9 to 21.1 dB short of its design value (sign-off run of
2026-12-25).

The replica as one finger was caught on the design with one cascode row. On
the two cascode rows with the low-gain cells it moves the model's IIP3 to
-9.14 dBm at tt, -7.96 dBm at ss_hot and -9.99 dBm at ss_cold, which stays above
the -12 dBm row, and at ff_cold the model circuit's two-tone run finds no
operating point under it, which stops the bench there. It stays in the
configuration as a listed miss in signoff/pending.
