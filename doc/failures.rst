Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from the bench named in the entry at the corner given.

Input resonance too high in the first cut
-----------------------------------------

The first cut put the S11 minimum at 2.67 GHz, at the edge of the sweep (ac, tt).
Ct was about 0.52 pF rather than the hand estimate of 0.68 pF, because Cgs of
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

Bias still moving after enable
------------------------------

With enable at the cascode gate alone, the two idle windows (300 to 500 ns and
800 to 1000 ns after en) differed by 0.72 % and g sat 6.6 mV high after enable
(idle, tt). As the input cells leave triode, their gate charge and Cgd shift,
and Rb times (Cdc + Cgs), about 180 ns, clears the step slowly. A settle switch
(an nMOS and a pMOS of equal width, so their feedthrough cancels at release)
now ties g to rep for about 100 ns after en rises. The windows agree to 0.05 %.

Cascode gate sag from the settle delay
--------------------------------------

The first settle delay took its 100 kohm and 2 pF from the enable buffer's
output, which drew 12 uA from drv and pulled casc down by 14 mV for about
200 ns (idle, tt). The delay now has its own inverter.

Two-tone window too early
-------------------------

With the two-tone window 20 ns after the tones started, IM3 read 2 dB low and
IIP3 1 dB high (make twotone, tt). The rectified beat moves the gate bias
through Rb with a time constant of about 180 ns. The window now starts 400 ns
after the tones.

Reference pin too close to vdd
------------------------------

The iref pin sat 0.245 V below vdd at ss_cold (0.835 V at 1.08 V, idle), short
of the 0.3 V that an on-chip pMOS reference needs to stay saturated (R17). About
100 mV of that was the 260 ohm entry resistor between the pin and the replica's
diode node, which carried the whole reference current and did nothing for the
bias. The resistor was removed and the pin is now the diode node. It sits
0.343 V below vdd at ss_cold and at the ss crossing at -40 C with bcs passives
(idle, ``make crossings``), and gain, noise figure and supply current did not
move.

Settle switch not re-armed after a short disable
------------------------------------------------

With en low for 30 ns, the settle delay kept most of its charge, because Rdel
and Cdel discharge with a time constant of 200 ns (R18). The settle switch then
stayed open at the next enable and g carried the step of the input cells
leaving triode. The current read 4.725 mA about 100 ns after en against
4.685 mA settled, and 0.44 % high from 150 to 300 ns (idle, tt; 0.37 % at
ss_cold). An nMOS from the delay node to vss, driven by enb, now empties Cdel
within a few ns of en falling, so every enable starts with the switch closed.
The re-enabled current is then 0.10 % above the first at tt and 0.08 % at
ss_cold, which is the first enable's own settling in that window.

Stage ports unconnected in the first drawing
--------------------------------------------

The first extraction of lna_stage found 11 nets against the schematic's 9, with
rep and vdd unconnected (``signoff extract``). A loop variable that held the
replica column's x was reused by the later guard-ring strap loop, so the rep and
vdd labels landed away from their metal. The replica column's x now has a name
of its own.

Wire loads refused by LVS
-------------------------

LVS of the drawn stage failed at once because the schematic held the estimated
bus loads as ideal capacitors (xcw_g, xcw_s, xcw_mid, xcw_d). They were removed,
since the extraction now gives the bus capacitance. Without them the schematic
puts the input resonance at 2.502 GHz at tt, and our own extracted netlist at
2.469 GHz, 1.2 % above 2.44 GHz (``make extraction``).

Gate sweep too rough for gm3
----------------------------

The first fit of the model took gm3 from a high-order polynomial over the whole
gate sweep, and gm3 swung with the order. The transistor card has a fixed kink
of about 0.2 uA in the drain current, which no reltol removes. The fit now uses
a polynomial of degree 5 over +-50 mV in 1 mV steps. gm3 still moves with the
span (0.019 to 0.030 at tt), but the model's IIP3 moves by only 0.02 dB with
gm3 set to zero, because most of its IM3 comes from gm2 and the drain's knee.

Admittance fit missed y12
-------------------------

The Y fit first missed by 28 %, because Re(y12) of the transistors is positive,
which a lumped Cgd cannot give. It comes through the cascode's middle node. The
errors in y12 are now weighed against sqrt(abs(y11 y22)), and the fit lands
within 0.01 % on y11 and y22 (model bench, every corner).

Model bench under a planted fault
---------------------------------

With the replica drawn as one finger, the model bench first stopped at every
corner: the ac testbench's tank_hz measure found no turning point at ss_hot,
ngspice gave 200 points for a 201-point DC sweep at tt, and the replica fit hit
its evaluation limit at ff_cold while its residual was 2 %. A fault that stops
the bench is no catch. The bench now keeps only the ac measure it reads
(gain_db), a sweep may differ by one point, and the knee and replica fits
judge their residual rather than the solver's limit. The fault's model IIP3 is
then -14.6 dBm at ff_cold.

The cascode row as 5 cells does not move IIP3
----------------------------------------------

The planned model fault, the cascode row as 5 cells instead of 15, made the
transistors' IIP3 better, not worse (tools/twotone.py functions on the
schematic: -0.7 dBm at ss_cold, -3.8 dBm at tt, -4.6 dBm at ff_cold). The
cascode's saturation edge sits near casc minus its threshold whatever its
width, so the drain's knee does not move. Other slips in lna_stage were tried
the same way. The cascode gates on rep, the replica's cascode gate on rep,
the input cells at L = 0.26 um and a replica three times as wide left IIP3
between -7.6 and -11.5 dBm at ss_cold. rmid on the mid bus took it to
-16.5 dBm there, but we expect it to act through the gate bias at the beat
frequency, a path the model does not have, so it was not planted. The replica
drawn as one finger of 2 um moves the operating point that the model is
fitted at, and the model follows it.

IIP3 on transistors at the limit at ss_cold
-------------------------------------------

On our own extracted netlist the transistor two-tone gives -12.03 dBm at
ss_cold (``make twotone``), 0.03 dB short of the -12 dBm that the
specification sets on the model, whose figure there is -11.85 dBm. We tried
three changes on the schematic at ss_cold, where the same testbench gives
-10.9 dBm. Fewer cascode cells help only through detuning the tank: 10 cells
give -8.9 dBm, but only -10.5 dBm once Ctune is retuned. Rd of 3 kohm instead
of 7.8 kohm gives -10.4 dBm for 0.5 dB of gain, and Rb of 5 kohm instead of
20 kohm gives -10.7 dBm. On the model bench (``signoff sim ... model
--schematic``, every corner) Rd of 2.2 kohm moves the worst IIP3 from -10.98
to -10.29 dBm and the worst gain from 15.42 to 14.45 dB, and Rd of 1.5 kohm to
-9.93 dBm and 13.91 dB. Each dB of IIP3 at ss_cold costs more than a dB of gain
at every corner, so the design is unchanged and the datasheet states the
transistors' figure.

ngspice sweeps for the full band
--------------------------------

``ac lin 2 5g 20g`` in ngspice 45 returned only the 5 GHz point, and ``ac
dec`` spreads its points so that 1 and 10 GHz are not on its grid while
``noise dec`` steps exact decades. tools/fullband.py now reads the spot
figures from linear sweeps that both decks share. In a B source, ``x ^ 3`` and
``pow(x, 3)`` dropped the sign of x, so the cubic stand-in of the two-tone test
showed no IM3 until the cube was written as x*x*x.

Two sizing runs under one name
------------------------------

The stage two-ports of the sizing script were first named cascode_CORNER,
which is also the name of the DC cascode sweep, so their deck, log and data
overwrote the sweep's files. The figures were not affected because the sweep
had already been read. The runs are renamed and the script refuses two runs of
the same name.

IIP3 at the slow corners set by the mixer, not by the input cells
------------------------------------------------------------------

The aim of at least -9 dBm of transistor IIP3 at tt, ss_hot, ss_cold, ff_cold
and the slow cold crossing with bcs passives was not reached at the slow
corners, and stands in signoff/pending. The plan took the ss_cold intercept to be set at the
input, because the stack's gm3 there had the opposite sign from tt's and the
input cells kept only 34 mV beyond VDSAT1 + 0.1 V. The sizing script's table
"Cascode width at the cold slow corner" shows the headroom and gm3 against the
cascode width and the density. Three attempts are recorded below, each with
tools/twotone.py's functions at -40 dBm per tone.

1. Two cascode cells over each input cell (30 in two rows, and two over the
   replica's input cell). The input cells keep 93 mV at ss_cold and the stack's
   gm3 there falls from -5.04 to -0.75 mA/V^3 a cell. On our own extracted
   netlist, retuned with Ld of 5.5 nH, IIP3 moved only from -12.03 to -11.86 dBm
   at ss_cold, to -10.41 at ss_hot, -6.10 at tt, -4.63 at ff_cold and -10.55 at
   the crossing. The design keeps this change for its headroom.
2. R' at the drain raised through a smaller Cc, with Ld retuned (schematic, two
   cascode rows). Cc of 0.49, 0.38 and 0.29 pF gave -10.72, -11.36 and
   -11.39 dBm at ss_cold and moved ff_cold from -3.84 to -10.79 dBm, as the
   drain swing grows. Rd of 5.2 and 3.1 kohm instead of 7.8 kohm gave 0.1 and
   0.3 dB of IIP3 for 0.1 and 0.4 dB of gain. Neither was kept.
3. Ct raised, Cex from 0.26 to 0.33 pF with Lg of 6.8 nH and Ls of 0.79 nH
   (extracted). IIP3 rose by about a dB for the dB of gain given up: -10.87 dBm
   at ss_cold, -9.43 at ss_hot, -9.60 at the crossing, -5.26 at tt and -3.24 at
   ff_cold. The least gain in the band is then 14.33 dB at ff, -40 C and 1.32 V
   with wcs passives, against the aim of 14 dB, so the last 1.9 dB at ss_cold
   would take it to about 12.4 dB. The design keeps this step.

The reason shows in *Where the IIP3 comes from* (``make diagnosis``,
2026-12-25). With the fitted model's gm2, gm3 and channel-length term set to
zero and its knee flattened, so that the input cells' current is linear, the
circuit still gives -11.31 dBm at ss_cold, -9.99 at ss_hot and -7.00 at tt,
within 0.6 dB of the fitted model. With the mixer stand-in's on switch replaced
by a resistor of its on-resistance, the transistor circuit gives -2.03 dBm at
ss_cold, -0.86 at ss_hot and -2.64 at tt. The intercept at the slow corners is
that of the mixer stand-in's on switch, whose gate sits at vdd (1.08 V there),
seen through the gain to the mixer node. At ff_cold the stage's own
third-order term cancels part of the switch's, so the whole circuit (-3.24 dBm)
does better than with the switch made linear (-5.29 dBm).

Model gain low by 0.2 to 0.4 dB
-------------------------------

The model's gain sat 0.21 to 0.41 dB under the transistors' at the four
corners (model bench), because its y21 lacked the cascode's delay and was
about 11 % off. A first-order lag on the gate voltage alone made it worse
(0.32 dB at tt against 0.26 dB), since the error was spread over several Y
entries that partly cancel. The model now has the cascode's source as an
internal node, with the input cells' channel current into it, a cascode whose
current follows its gate and source, a short lag to the drain and the
capacitances around the node, fitted to the stage's Y parameters from 0.24 to
9.8 GHz with gm held to the magnitude of y21 at 2.44 GHz. The gain error is now at most
0.10 dB at the corners and the crossings.

Stress peak set by the tone's switch-on
----------------------------------------

The first power sweep with the stress figure found the cascode cells' VDS
peaking in the first cycle after the tone started, because the bench switched
the sine on at full amplitude and the tank rang past its steady swing (tt,
1.78 V at -10 dBm against 1.71 V once settled). A signal at the antenna does
not start within one cycle, so the two-tone bench now ramps its tones up over
10 ns, and the peak is the steady one.

tran lost its first time step at a crossing
-------------------------------------------

With the widened cascode and the new input network, the tran bench stopped on
"timestep too small" at 0.2 ps at ss, 85 C and 1.32 V with wcs passives
(``make crossings``), and gear integration did not help. With 10 ps steps
instead of 20 ps it runs at every corner and crossing, and the gain at tt
moves from 15.47 to 15.49 dB, closer to the ac bench's figure.

Two fault builds at once lost a PCell
-------------------------------------

With two planted faults that redraw lna_stage, signoff built them side by side
and one build stopped in the kit's PCell library: it writes a file of fixed
name in the temporary folder while it loads and deletes it after, so one
process deleted the other's (CI, 2026-12-25). Each PCell run now gets a
temporary folder of its own.

Single tone too short at the slow corners
-----------------------------------------

On the two-row cascode, ``make twotone`` refused the single tones from -12 dBm
at ss_hot and from -14 dBm at ss_cold, so the run wrote no record
(2026-12-25). The cascode cells' VDS was still rising at the end of the 150 ns
tone, 11.6 mV (ss_cold, -14 dBm) and 11.7 mV (ss_hot, -12 dBm) over its last
60 ns beyond the rise at -40 dBm, against the 10 mV that the sweep allows. The
gate bias follows the rectified tone through Rb, which takes about 110 ns, and
the climb slowed steadily, so it was a drift and not a pumped node. The tone is
now held for 320 ns at every corner. The excess rise is then 4.6 and 3.8 mV at
those inputs and at most 7.7 mV up to -6 dBm at the slow corners, at about
twice the run time of a single tone.

Current density at the hottest crossing
---------------------------------------

layout/rules.py judged the stage's DC paths at the largest idle current of the
sign-off corners, 4.486 mA at ff_cold. The process specification's current
limits hold at 105 C, and ff, 85 C and 1.32 V with bcs passives draws 4.761 mA
in the stage. There mid's 2.4 um Metal3 landing at the Metal4 bridge ran at
99 % of its limit and the 2.6 um bridge at 85 %. The rule script now takes that
crossing's current as well and prints each part's share. The landing and the
mid bus are 3.2 um, the bridge 3.4 um and the s and d buses 3.4 um, and the
replica's source reaches the vss pin on a Metal3 strap of its own rather than
along the guard ring's 0.32 um of Metal1. The script had also put a cell's
whole current on each of its diffusion strips and current on the dummies. A
strip now takes the part that the fingers beside it conduct (two of five for
an inner strip), and a dummy none. The largest share is now 74 %, on mid's
Metal3 (``make rules``, 2026-12-25).

Model single tone past P1dB
---------------------------

With the longer tone the transistor sweep at ss_cold reached its P1dB
(-9.1 dBm), and the model's single tone then ran at the next input, -8 dBm, as
the record's rule had it. The model's cubic drove the drain to 2.8 V and
ngspice stopped on a time step too small (``make twotone``, 2026-12-25). The
model is a small-signal model, so its single tone now stops at the
transistors' P1dB. The transistor results of that run were kept, and the model
was run again at every corner with them (``--reuse``).

Low-gain step larger than the cell ratio
----------------------------------------

With 4 of the 30 cascode cells on d in low gain and the 26 dump cells straight
on vdd, the step at 2.44 GHz came to 18.37 dB at tt, 17.93 dB at ss_hot,
17.87 dB at ss_cold and 19.19 dB at ff_cold, against 20 log(30/4) = 17.50 dB
(``ac_lg``, schematic leaves). Two effects add. The cells on d lose part of
their share to their own output conductance against the tank, while the dump
cells see vdd. The tank also sits about 4 % higher in low gain, where most of
its cells are off, so the drain's impedance at 2.44 GHz drops. Leaving 2 of 30
on d halved the first effect but not the second, and ff_cold still came to
1.23 dB over. A resistor in the dump cells' drains takes a like share from
them and centres the step on its design value. With 24 ohm the step on our own
extracted netlist came to 0.14 to 0.47 dB under 17.50 dB at the four corners.

Noise figure in low gain at its limit
-------------------------------------

With 4 of 30 cells on d, low gain's NF was 10.04 dB at ss_hot against the
10 dB row (sign-off run on the working tree, 2026-12-25). The dump cells alone
gave 42 % of the added noise there. Steering splits each cascode cell's
channel noise between d and vdd as it splits the signal, so the cells'
partition noise reaches d, where in high gain it circulates back into the
drain. Referred to the input it grows as N (N - K) / K, 195 for 4 of 30 and
120 for 6 of 30, and a larger K also lifts the signal over the tank's and the
mixer's noise. Six cells now stay on d in three columns beside the replica,
the step's design value is 20 log(30/6) = 14.0 dB, and Rdump is 8 um by
0.95 um (about 40 ohm) to centre it. Low gain's NF is 7.8 dB at ss_hot.

Parked cascode gates left too slowly at the slow corners
--------------------------------------------------------

The mode bench's gain never came within 0.5 dB of the new mode's in the 118 ns
after either lg edge at ss_cold and ss_hot (tt 64 ns). casc_hg fell by 20 mV
in the 120 ns after lg rose at ss_cold. Each group's drive pulled its line down
to the park level through an nMOS whose source sits on park, so its gate had
vdd less park, about 0.57 V at ss_cold, which is about its threshold there. A
pMOS from the line to park, gated from the select's inverse, now pulls beside
it. The slower edge, into low gain, settles in 74 ns at ss_cold and 79 ns at
ss_hot.

Supply current read over part of a cycle
----------------------------------------

The mode bench first read the supply current over 20 ns in each mode and found
low gain 1.0 % above high gain at tt (4.825 and 4.873 mA), against 0.16 % in
the operating points. Ld carries several mA of the tone, and 20 ns holds 48.8
of its cycles. The windows now hold whole cycles, and the gap is 0.13 %.

Gate bias pulled down under a strong tone
-----------------------------------------

The first low-gain tone bench started the -10 dBm tone while the settle switch
still tied g to rep. The tone reached rep through the switch and pulled it down,
and after the switch opened g rose back with the 180 ns of Rb and the gate's
capacitance, from 0.598 V at 130 ns to 0.638 V at 579 ns (tt). The gain moved
by 1.2 dB over that time. The bench now holds g at rep's operating point
through a 2 uH choke and 1 kohm until 40 ns, with the switch long open. Run to
1.2 us without the hold, the deck read a compression within 0.003 dB of the
held run's (tt, schematic leaves).

Time steps with the parked cells far below threshold
----------------------------------------------------

At ff_cold the low-gain tone bench ran for more than ten minutes and was
stopped. Under the -10 dBm tone ngspice took steps of about 0.1 ps with a
relative tolerance of 1e-4, 16,862 accepted points in the first 14 ns against
767 in the first 6 ns. The high-gain tran bench then ran past 20 minutes at
ff_cold and the idle bench for about ten at ss_cold. It is the parked cells
of the RF card: with the dump cells' rfmode set to 0, or at 1e-3, the high-gain
tran bench's first 60 ns at ss_cold took 6,000 points against 25,000. An
ideal resistor for Rdump changed nothing, and Gear integration made it three
times worse. The transient benches (tran, tran_lg, idle and mode) now run at
1e-3. The tran bench's gain moved by at most 0.0008 dB and its stress margin by
0.03 mV at tt, ss_hot and ss_cold, the low-gain compression by 0.013 dB at tt
and 0.017 dB at ss_cold, the idle figures by at most 0.0003 % at ss_cold and
ff_cold, and the mode bench's settle times not at all at tt.

Model drain sweep below the knee
--------------------------------

With the dump cells in place the model bench stopped at ff_cold, because the
knee fit missed the drain sweep by 6.5 % of I0. Below about 0.15 V at the drain,
mid falls far enough that the parked dump cells turn on and feed d from vdd
through the cascode cells in reverse, so the drain current goes negative at
0 V, which no knee describes. The drain never comes that low in use (about
0.5 V at ff_cold at the input P1dB), so the sweep now starts at 0.2 V. The knee
fit misses by 0.57 % at ff_cold.

Resistor width taken along its length
-------------------------------------

layout/rules.py took a resistor's width as the narrower side of its body. Rdump
was then 8 um wide and 0.5 um long, so the script rated it as 0.5 um of rppd. It now
takes the width across the line between the resistor's two heads.

Low-gain tone lost its time step near P1dB
------------------------------------------

The first low-gain two-tone and single-tone record ran the deck at a relative
tolerance of 1e-3, as the transient benches do, and the single tone at 0 dBm
stopped at tt on "timestep too small" (1.25e-23 s, node s). At the deck's own
1e-4 the same run took 16 minutes of CPU time at tt, and at ff_cold one was
stopped unfinished after 40 minutes. Gear
integration at 1e-3 ran it, but at the deck's largest step of 10 ps it damped
the tanks and read the gain at -40 dBm 0.13 dB low. The low-gain runs now use
gear at 1e-3 with steps of at most 5 ps. Against the deck's own settings at tt
the gain at -40 dBm moved by 0.005 dB, the compression at 0 dBm by 0.023 dB, the
stress margin there by 3.2 mV and IIP3 at -31 dBm per tone by 0.08 dB.

Bias drawing followed the string hash
-------------------------------------

The first drawing of lna_bias sorted its channel tracks by where each net's
span starts, and nets that start at the same place kept the order of a Python
set, which follows the string hash. The channel was therefore drawn in a
different order from run to run, and the g strap capacitance of the assembly
read 4.6 fF in one build and 4.9 fF in another. Ties are now broken by the net's
name, and the GDS is the same under any hash seed.

Low-gain two-tone floor at ss_cold
----------------------------------

The low-gain record (``make twotone-low-gain``, 2026-12-26) lost ss_cold: its
two-tone run at -31 dBm per tone was refused because IM3 lay within 10 dB of the
spectrum's floor. The floor between the products stood about 84 dB under the
tones there, against about 112 dB at tt, while the lower product was 73 dB under
them. A floor that high points to a node still settling through the 200 ns
window. The parked group's gate, held by the park diode through about 100 kohm,
is the slowest candidate at ss_cold, but no run has checked it yet. The
single-tone sweep at ss_cold had
run by then, and its printed points put P1dB between +3 and +6 dBm and the
largest safe input near +0.5 dBm, but the record keeps no corner that failed.
Not fixed yet: the two-tone levels or the settle time at ss_cold have to change
first, and the item stands in signoff/pending.

CI over five minutes
--------------------

With the low-gain mode in place a whole CI run took 523 s on 8 cores (commit
28805e2). Every transient bench steps at its largest time step, so its time is
the step count times the cost of a step, and the model bench, which runs twelve
times with the planted faults, spends about 80 % of its steps on lna_bias's
transistors. Four changes took it to 250 s (commit cf2d5ec), with the same
figures: a starting guess for g in the stage bench, whose operating point had
needed gmin stepping for 97 s at ss_cold; a largest step of 20 ps in the mode
and low-gain tone benches, checked against 10 ps at the four corners; the parts
of ``make test`` side by side, with coaly's signoff run at normal priority and
the rest at nice 10; and 16 jobs for coaly's run, because signoff splits its
jobs evenly between the planted faults, and on 8 the two that run the model
bench at four corners took two rounds each (311 s before, 250 s after).
