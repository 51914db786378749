# Coaly

Coaly is a 2.4 GHz low-noise amplifier IP for the radio of a wireless
microcontroller on IHP SG13G2. It is an inductively degenerated cascode of
1.2 V sg13_lv_nmos cells with the kit's RF card (rfmode=1), and it drives the RF
node of a single-balanced nMOS passive mixer rather than 50 ohm. The gate, source
and load inductors are lumped models with a Q of 10 and sit outside the core.

A pin lg steps the gain down by 14 dB for strong signals, by steering 24 of the
30 cascode cells' current into vdd, with the input match, the bias and the
supply current unchanged. The gain stage, the tuning capacitors and the bias
block are drawn. Every row of the specification is met at all four corners, on the
extracted netlists of the drawn blocks and, for IIP3 and the model's gain, on a
Verilog-A model of the gain stage fitted at each corner. The datasheet is
doc/datasheet.rst, and the failures met on the way are in doc/failures.rst.

## Block diagram

```
                     vdd ----------+--------------+-------------------------+
                                   |              |                         |
                              Ld 5.5 nH       Rd 7.8 kohm              Rdump 40 ohm, Cdump to vss
                                   |              |                         |
                                   +------+-------+--- d ---Cc---> rf_out   + dump
                                          |           Ctune to vss          |
                                   M2: 30 cells on d                  M3: 24 dump cells,
                                   (6 on casc, 24 on casc_hg)         gate casc_lg
                                          |                                 |
                                          +------------- mid ---------------+
                                          |
 rf_in ---Lg 6.8 nH--- gi ---Cdc--- g ---M1: 15 cells of 5 x 2 um, rfmode=1
 (50 ohm source)                    |       |
                                   Cex------+ s
                                            |
                                         Ls 0.79 nH to vss

 iref = rep, the diode node of the replica (one M1 cell under two M2 cells gated from vdd) ---Rf---+---Rb---> g
                                                                                                    Cf
 en ---> buffer ---Rcas---> casc (Ccas); a settle switch ties g to rep for 100 ns after each rising edge of en
 en, lg ---> selects ---Rcas---> casc_hg (high gain) and casc_lg (low gain), each parked one threshold above vss when off
```

| Block | File | Contents |
|---|---|---|
| lna_stage | circuits/lna_stage.sp, layout/draw_core.py | 15 input cells, 30 cascode cells in two rows (6 always on, 24 on in high gain), 24 dump cells on vdd for low gain with Rdump and Cdump, the replica (one input cell under two cascode cells), two dummies |
| lna_tuning | circuits/lna_tuning.sp, layout/draw_core.py | Cdc, Cex, Ctune, Cc (cap_cmim) and Rd (rppd) |
| lna_bias | circuits/lna_bias.sp, layout/draw_core.py | replica filter to the gate, enable buffer, the three cascode gate drives with the gain-mode selects and the park level, settle switch |
| inductor | circuits/inductor.sp | lumped L with the winding resistance 2 pi f0 L / q |
| coaly_core | circuits/coaly_core.sp, layout/draw_core.py | the three leaves placed and strapped, without the inductors |
| coaly | circuits/coaly.sp | top level, with Lg, Ls and Ld |
| mixer_standin | circuits/mixer_standin.sp | next-stage load of every testbench |
| coaly symbol | xschem/coaly.sym, xschem/coaly_tb.sch | xschem symbol of coaly, whose netlist brings the circuits with it, and a testbench that places it |
| lna_stage model | model/lna_stage.va, tools/lna_model.py | Verilog-A model of the gain stage (OpenVAF), fitted at each corner by the model bench, benches/model.py |

## Layout

layout/draw_core.py draws lna_stage, lna_tuning and lna_bias with gdstk into
build/gds/ (`make gds`), then reads the three back and places them in the
assembled core, coaly_core. The devices are the kit's own PCells (rfnmos, nmos, pmos,
cmim, rppd, ptap1, ntap1, via_stack), made one at a time through KLayout's Python module by
layout/kit_pcell.py. The script places them and draws the wires, ties and pins.

| Cell | Size | Floorplan |
|---|---|---|
| lna_stage | 70.6 x 65.8 um | 18 cells in the input row (a dummy at each end, the replica input cell in column 9), and two rows of 16 cascode cells above it (15 over the input cells and the replica's two in column 9). Two gate buses run between the cascode rows: casc for columns 7, 8 and 10, beside the replica, and casc_hg for the other 12. Every column's source and drain bars run through both rows to mid below and d above. Above the d bus two rows of 12 dump cells sit over the high-gain columns, with the casc_lg bus between them and the dump bus above; their sources reach mid on a Metal3 strap and a Metal4 riser onto the mid bridge. Rdump (8 x 0.95 um) stands over the empty columns 7 and 8 between the dump bus and a vdd bus at the top, and Cdump (64 x 30 um) lies over the dump rows with its lower edge clear of d. g, s, mid, the gate buses, d and dump are buses on Metal3, and mid is bridged over the replica on a 3.4 um Metal4 strap. The replica's source reaches the vss pin on a Metal3 strap of its own under the input row. Each rfnmos cell brings its own ptap guard ring, and the rings of neighbouring cells overlap, so every N+ area is within 1.8 um of a tie. |
| lna_tuning | 88.0 x 58.9 um | Cdc on the west side, Cex, Ctune and Cc in a column on the east side next to the stage's g, s and d, and Rd along the east edge |
| lna_bias | 105.2 x 105.2 um | A channel of Metal3 tracks runs along the south edge, where every port leaves on Metal4. Above it the transistors stand in four runs, nMOS below a ptap strip and pMOS in one nwell under an ntap strip, each run followed by its resistors: the replica filter, the settle switch, the hold inverters and the delay at the west end, then the enable buffer, the park level and Rcas, then the casc_hg drive with Rcash and the casc_lg drive with Rcasl. Rdel and Rpark are folded into four segments of 48.5 um and Rb into two of 38 um. Ccash and Ccasl lie over the devices and resistors, Cf, Cdel and Ccas in a row above them. g has the lowest track to itself, and the switch pair has it on the diffusion away from its gate drop, which keeps the hold and holdb coupling to g small and equal. |

coaly_core is 279.2 x 105.2 um. lna_tuning sits 3 um west of the stage with its
Cex, Ctune and Cc column facing the stage, placed so that its g band is level with
the stage's g bus. lna_bias sits east of the stage behind a 12.4 um channel,
reflected and turned so that its port edge faces the stage, and placed so that its
g port is level with the g bus as well. The straps are short and wide where they
carry RF, and narrow where they only carry a bias:

| Net | Strap |
|---|---|
| g | the 2 um Metal3 bus continued west and stacked up to the tuning's 3 um TopMetal1 band; a 0.4 um Metal3 line east to the bias, which sees g only through Rb |
| s | the 3.4 um Metal3 bus stacked up to a 7.4 um Metal5 strap that joins the tuning's band and runs on to the s pin |
| d | a 2.5 um TopMetal1 column in the gap from the tuning's band up to the d pin, and a 7.4 x 2.9 um branch down onto the d bus |
| casc, casc_hg, casc_lg | Metal3 from the bus ends (casc leaves its bus on a Metal3 track over the upper cascode row), 0.6 um Metal4 columns in the channel |
| rep | a Metal4 column from the iref pin, and Metal3 over the stage's top edge to its rep wire |
| vdd | a 3.4 um TopMetal1 column from the stage's vdd stack to the pin, Rd's head on a 1.4 um Metal4 rail, the bias on a 3 um Metal4 drop |
| vss | the tuning's band and the stage's vss strap joined on 2.5 um of Metal5 in the gap, the bias on Metal5 onto Cdump's plate |

| Pin | Edge | Layer |
|---|---|---|
| gi | west | TopMetal1 |
| s, vss, iref, en | south | Metal5, Metal4 |
| d, vdd, rf_out, lg | north | TopMetal1, Metal5, Metal4 |

Lg, Ls and Ld are placed outside the core, at gi, s and d. The strap capacitance on
g is the one that counts, because it detunes the input match. benches/core_g.sp
measures it on signoff's extraction of the assembly against the three leaves
extracted alone: 4.63 fF of about 713 fF at tt. The assembly record (`make
assembly`, *Coaly assembled*) gives the straps' capacitance on s (4.1 fF) and d
(16.0 fF) as well, and runs ac, noise and sp in both modes on both netlists at tt
and ss_cold. The straps take 0.13 to 0.19 dB off the gain, move S11 by at most
0.55 dB, the noise figure by at most 0.12 dB and the low-gain step by at most
0.03 dB, each far inside its row's margin.

signoff/coaly_assembly.toml signs coaly_core off by itself: DRC, LVS against
circuits/coaly_core.sp (which includes the leaves' schematics), the LEF check and
that one row. coaly_core must never be listed in signoff/coaly.toml or
signoff/coaly_core.toml, because a listed parent hides its children's layout from
`signoff extract`. The LEF abstract, build/lef/coaly_core.lef, is written by Magic
from the GDS with `lef write -hide` (layout/write_lef.tcl, `make lef`, part of
`make core`).

![coaly_core](doc/layout_coaly_core.png)

The locked rows are signed off on our own extracted netlist (`make core`). The
cells are extracted by Magic through `signoff extract signoff/coaly_core.toml
--to build/magic`, and layout/own_netlist.py writes build/own/CELL.spice from that
netlist. It counts the drawn cells and their fingers from the gate poly in the
GDS and fails where they differ from the schematic. Each drawn cell then becomes
one sg13_lv_nmos with rfmode=1, its drawn ng and pre_layout=0, and every
capacitor of Magic's netlist is kept. We do this because signoff's own
extraction simulates every finger as a device of its own, which divides the RF
card's per-cell gate resistance by the finger count and adds gate capacitance.
The difference is recorded in doc/records/extraction.md (`make extraction`).

signoff/coaly_core.toml signs the three drawn cells off alone: DRC with the kit's
KLayout deck, LVS with Magic and netgen, and one row on each block, simulated on
signoff's own extraction at the four corners. lna_bias holds no RF cells, so
signoff/coaly.toml simulates it on that extraction too, with every transistor as drawn. layout/rules.py measures two kit
rules on the GDS as well, the distance from any N+ area to a substrate tie
(LU.b) and the space beside wide metal lines. It also traces every path that
carries the stage's DC current (s, mid, d, rep and the ties, d and vdd through
Rd, and the dump path through Rdump to vdd) and prints the narrowest metal and the fewest contacts or vias on
each, with its share of the current densities of the SG13G2 Process
Specification, Section 2.15 (and Rppd's, Section 2.8). A shared bus carries the
whole current, a cell's own strap its share, and a diffusion strip the part of
it that the fingers beside it conduct. The currents are the largest of the idle
bench at the four sign-off corners and at the crossing ff, 85 C, 1.32 V with
bcs passives, which `make rules` runs first. The section's limits hold at
105 C, so this hottest crossing, 4.761 mA in the stage, is the one that counts.
The dump path is judged at the whole stage current, although in low gain it
carries 24 of 30 parts of it. The largest share is 79 %, on the 6 um Metal1 pads
of Rdump's heads, then 74 % on mid's 3.2 um Metal3 bus and its landing at the
Metal4 bridge, and 70 % on the s, d and dump buses (`make rules`, 2026-12-25,
commit 373923d).

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, DC-blocked inside |
| rf_out | output | to the mixer's RF node, AC-coupled by Cc |
| en | input | enable, active high, 1.2 V CMOS |
| lg | input | low gain, active high, 1.2 V CMOS |
| iref | input | bias reference current of 0.3 mA, sunk by the replica's diode node, which sits at least 0.3 V below vdd |
| vdd | supply | 1.08 to 1.32 V, decoupled to vss at Ld |
| vss | ground | the RF ground of the source and the mixer |

## Results

All figures below come from the `signoff run signoff/coaly.toml` of the CI run
of commit d7356e3 on a clean clone (2026-12-26), which the CI run named at the end
of this section repeats. Every transistor of the circuit is simulated from
layout: lna_stage and lna_tuning on our own extracted netlist and lna_bias on
signoff's own extraction. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V,
-40 C, bcs). Mismatch rows use 16 fixed-seed samples at tt. The worst value over
the corners is given with the corner it came from. Every row holds with the
low-gain devices in place, and the high-gain rows run with lg low.

| Row | Limit | Worst | Corner | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| Transient gain, typical (function_tt) | at least 12 dB | 15.20 dB | tt | tran | extracted | met |
| Transient gain (function) | at least 12 dB | 15.16 dB | ss_hot | tran | extracted | met |
| Gain, 2.40 to 2.48 GHz | at least 12 dB | 14.95 dB | tt | ac | extracted | met |
| Noise figure at 2.44 GHz | at most 4.0 dB | 2.21 dB | ss_hot | noise | extracted | met |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.9 dB | ff_cold | ac | extracted | met |
| Rollett K, 0.1 to 20 GHz | above 1 | 6.65 | ff_cold | sp | extracted | met |
| Rollett abs(delta), 0.1 to 20 GHz | below 1 | 0.664 | ss_hot | sp | extracted | met |
| Supply current at 1.2 V | at most 5.5 mA | 4.67 mA | tt | idle | extracted | met |
| Supply current under mismatch | at most 5.5 mA | 4.96 mA | tt, sample 5 | idle | extracted | met |
| Gain under mismatch | at least 12 dB | 14.73 dB | tt, sample 1 | ac | extracted | met |
| Noise figure under mismatch | at most 4.0 dB | 1.82 dB | tt, sample 1 | noise | extracted | met |
| IIP3 at 2.44 GHz, model | at least -12 dBm | -11.40 dBm | ss_cold | model | model, fitted on extracted | met |
| Model gain against transistors | within 0.5 dB | 0.04 dB | ss_cold | model | model and extracted | met |
| Stretch: noise figure | at most 3.0 dB | 2.21 dB | ss_hot | noise | extracted | met (gates nothing) |
| Stretch: S11 | at most -10 dB | -17.9 dB | ff_cold | ac | extracted | met (gates nothing) |
| iref pin below vdd (our own row) | at least 0.3 V | 0.347 V | ss_cold | idle | extracted | met |
| Current after a 30 ns disable against the first (our own row) | within 0.2 % | 0.081 % | tt | idle | extracted | met |
| IIP3 margin, model (our own row) | at least -9 dBm | -11.40 dBm | ss_cold | model | model, fitted on extracted | missed, pending after three attempts |
| Model gain margin (our own row) | within 0.2 dB | 0.04 dB | ss_cold | model | model and extracted | met |
| Device stress margin at the -40 dBm tone (our own row) | at least 0 V | 0.312 V | ff_cold | tran | extracted | met |
| Low gain: step against 20 log(30/6) = 14.0 dB (our own row) | within 1 dB | +0.44 dB | ff_cold | ac_lg | extracted | met |
| Low gain: S11, 2.40 to 2.48 GHz (our own row) | at most -8 dB | -14.1 dB | ff_cold | ac_lg | extracted | met |
| Low gain: Rollett K and abs(delta), 0.1 to 20 GHz (our own rows) | above 1, below 1 | 85.3 and 0.664 | ss_hot | sp_lg | extracted | met |
| Low gain: noise figure at 2.44 GHz (our own row) | at most 10 dB | 7.79 dB | ss_hot | noise_lg | extracted | met |
| Low gain: compression at a -10 dBm tone (our own row) | at most 1 dB | 0.06 dB | ff_cold | tran_lg | extracted | met |
| Low gain: device stress margin at -10 dBm (our own row) | at least 0 V | 0.206 V | ff_cold | tran_lg | extracted | met |
| Supply current in low gain against high gain (our own row) | within 1 % | -0.18 % | ss_hot | mode | extracted | met |
| Mode change settled within 0.5 dB (our own row) | at most 100 ns | 73.8 ns | ss_hot | mode | extracted | met |
| Device stress margin through the mode changes (our own row) | at least 0 V | 0.274 V | ff_cold | mode | extracted | met |

The IIP3 margin row is also missed at ss_hot (-9.96 dBm). The stress margin is
the least, over the run and over every MOS that the tone reaches, on or off, of
1.65 V less the peak of abs(VGS) or abs(VGD), or 1.8 V less the peak of
abs(VDS), the limits of the SG13G2 Process Specification, Section 2.1. At
ff_cold it is set by the mixer stand-in's on switch, whose gate sits at vdd.
The bulk pairs are not held to a limit. At a -10 dBm tone in low gain the
cascode cells' drain-to-bulk voltage passes the 1.6 V of the kit's model cards
(VDB_MAX) at tt and ff_cold.
A negative compression is expansion: in low gain the gain at -10 dBm is 0.15 to
0.19 dB above the small-signal gain at tt and the slow corners. The tran_lg and
mode benches step at most 20 ps. Against 10 ps at the four corners that moved
the compression by at most 0.054 dB, the supply gap by at most 0.053 points and
the settle time by one 4.9 ns window, and it halved their run time.

The low-gain mode costs high gain a little, from the capacitance that the 24
parked dump cells add to mid and the dump rows' wiring near d. From the sign-off
run of commit cba5391, before the mode, to that of commit 373923d, with the mode
and lna_bias still a schematic, the least gain in the band went from 15.02 dB
(ff_cold) to 14.98 dB (tt), the gain at tt from 15.49 to 15.24 dB at 2.44 GHz,
the worst NF from 2.07 to 2.19 dB (ss_hot) and the model's IIP3 from -11.24 to
-11.45 dBm (ss_cold), while S11 improved from -15.1 to -18.0 dB at ff_cold. The
cascode node's time constant rose from 10.8 to 12.4 ps to 15.8 to 18.3 ps (model
bench). Drawing lna_bias put about 10 fF of wiring on g, which took the gain at
tt down by another 0.03 dB and the input resonance from 2.453 to 2.447 GHz.

signoff/coaly_core.toml (`signoff run` of the same CI run) finds no DRC violation
and an LVS match on the three drawn cells, and holds one row of our own on each,
on signoff's extraction of the cell alone:

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Stage gm at 2.44 GHz, 0.3 mA at rep, high gain | at least 30 mS | 34.8 mS | ss_hot | stage |
| Drawn Cex and Cc against the kit's capacitor of the same size | at most 8 % | 0.61 % | ff_cold | tuning |
| casc_hg within 1 % of its level after lg falls | at most 100 ns | 80.2 ns | ss_hot | bias |

signoff/coaly_assembly.toml finds no DRC violation and an LVS match on
coaly_core, passes its LEF abstract, and holds the g strap row: 4.63 fF added on
g at tt, against at most 10 fF.

The extraction record (`make extraction`, *Coaly after extraction*) gives gain,
NF, S11 and K at tt and ss_cold on the schematic, on our own extracted netlist and
on signoff's finger-by-finger netlist, with lna_bias drawn. On the
finger-by-finger netlist the least gain in the band is 0.45 to 0.49 dB lower than
on ours. Every bench but the low-gain tone and mode benches, the model bench with
them, was also run once at the six corner crossings that the ranges allow (`make
crossings`, *Coaly at the corner crossings*, 2026-12-26, with lna_bias drawn).
Every row of the specification is met there, and so is every row of our own but
the IIP3 margin, -10.81 dBm at ss, -40 C with bcs passives and -9.43 dBm at ss,
85 C with bcs passives. The least gain in the band is 13.80 dB (ff, -40 C,
1.32 V, wcs passives), the worst NF 2.23 dB, the worst S11 -15.2 dB, the least
K 5.92 and the largest model gain error 0.09 dB. In low gain the step stays
within 0.34 dB of its design value, S11 at -13.2 dB or better and NF at 7.88 dB
or better.

The model bench fits the Verilog-A model of lna_stage at each corner from the
stage alone (DC sweeps of gate, drain and rep, Y parameters from 0.24 to 9.8 GHz
and .noise), then runs the whole circuit with xstage pointed at the model. It is
a model of high gain. Its IIP3 is -6.98, -9.96, -11.40 and -4.45 dBm at tt,
ss_hot, ss_cold and ff_cold, and its gain is within 0.04 dB of the transistors'.
The transistor two-tone and single-tone record (`make twotone`, *Coaly linearity
on transistors and on the model*) was made on the design before the low-gain
mode and has not been renewed, because with the parked dump cells ngspice at a
relative tolerance of 1e-4 takes steps of about 1 ps, and one run at ff_cold did
not finish in 19 minutes (doc/failures.rst). On that design it gave -5.27,
-9.43, -10.87, -3.24 and -9.61 dBm at tt, ss_hot, ss_cold, ff_cold and the
crossing ss_cold_bcs, input P1dB of -14.4, -8.2, -9.1, -19.6 and -11.6 dBm, and
a largest safe input of -3.6, -8.9, -12.3, -12.6 and -13.5 dBm. On the present
design of commit 373923d (with the mode, lna_bias a schematic) one two-tone run
of the transistors at tt gave -4.88 dBm at -40 dBm per tone. Our own aim of -9 dBm is missed at the slow corners, where the mixer
stand-in's on switch sets the intercept (`make diagnosis`, *Where the IIP3
comes from*, also made before the mode; doc/failures.rst gives the three
attempts). In low gain the tran_lg bench holds a -10 dBm tone at every corner
with at most 0.06 dB of compression and 0.206 V of stress margin on the gate
and drain-source pairs. The low-gain record (`make twotone-low-gain`,
2026-12-26, transistors with lna_bias from its schematic) gives IIP3 of +4.42
and +6.75 dBm at tt and ff_cold, input P1dB of
-0.1 and -4.7 dBm and a largest safe input of -4.4 and -7.5 dBm. At ss_cold its
two-tone run was refused, because IM3 lay within 10 dB of the spectrum's floor
(doc/failures.rst), and that corner stands in signoff/pending.

Figures at tt from the same sign-off run, extracted, no mismatch (`make bench-tt`
prints the high-gain benches with each bench's wall time):

| Bench | Figures |
|---|---|
| ac | gain 15.22 dB at 2.44 GHz, 15.36 and 14.95 dB at the band edges, S11 -21.1 dB, input resonance 2.447 GHz, switch on-resistance 34.1 ohm |
| noise | NF 1.79 dB, 42 % of the added noise from the winding of Lg and 45 % from the core |
| sp | K 6.74, abs(delta) 0.639 |
| idle | 4.673 mA, 0.300 mA before enable, 90 % of the current 19.1 ns after en, iref pin at 0.641 V, 0.081 % after a 30 ns disable |
| tran | 15.20 dB, drain peak 1.239 V, stress margin 0.432 V (the mixer stand-in's on switch) |
| ac_lg | 1.17 dB at 2.44 GHz, a step of 14.05 dB, S11 -17.0 dB |
| noise_lg | NF 6.73 dB, 24 % of the added noise from the mixer stand-in and 61 % from the core |
| tran_lg | 1.36 dB at a -10 dBm tone against 1.17 dB small-signal, stress margin 0.345 V |
| mode | into low gain settled in 63.9 ns, back in 19.7 ns, 4.683 and 4.684 mA |

A whole CI run (`.ci/run`: set-up, then `make test` with the drawing and
extraction, pytest, the documents, the rule script with its idle runs, and
`signoff run` on the three configurations, side by side, with the model bench
and the five planted faults) took 250 s of wall time on 8 cores from a fresh
clone of commit cf2d5ec with an empty HOME (2026-12-26). Its figures are those
of the CI run of commit d7356e3 above, value for value. coaly's run is the
longest part (168 s of rows and 64 s of planted faults), and it ended SIGNOFF
OPEN on the IIP3 margin row and the listed miss; coaly_core and coaly_assembly
ended SIGNOFF PASS.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
  is listed in signoff/pending.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 PDK under
  `$PDK_ROOT/ihp-sg13g2`.
- OpenVAF (`openvaf`), which the model bench runs to compile model/lna_stage.va.
- xschem (3.4 or later), which netlists the xschem testbench in pytest.
- Magic, Netgen and KLayout, which signoff runs for extraction, LVS and DRC, and
  a Python with KLayout's module at `$PYTHON_EXE` for the kit's PCells.
- Python 3 with the packages in requirements.txt (numpy, scipy, scikit-rf,
  pytest, matplotlib, gdstk, docutils for the documents, and klayout for the
  rule script).

## Use

```
make bench-tt    # every testbench once at tt, with its figures and time
make test        # pytest, the documents, the rule script and signoff run on each configuration in signoff/, side by side
```

Both install the Python packages (`make setup`) and build the drawn core first
(`make core`: the GDS, Magic's extraction, our own extracted netlist and the
LEF abstract). `make test` is the test command, and CI (`.ci/run`) calls it.
coaly's signoff run, the longest part, keeps the normal priority and the other
parts run at nice 10. Its `docs` step
renders every document in doc/ with docutils at halt level warning, so a table
that does not parse fails, and checks that every image a document names exists,
is under 150 kB, and that doc/ holds at most 8 PNG files.

Other targets write records, failures too:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | every bench but the low-gain tone and mode benches, the model bench with them, once at the corner crossings that the ranges allow beyond the sign-off corners (ff hot at 1.08 V, ff cold with wcs passives, ss cold and hot with bcs passives, ss hot at 1.32 V, ff hot at 1.32 V with bcs passives) | doc/records/crossings.md |
| `make extraction` | ac, noise and sp at tt and ss_cold on the schematic and on both extracted netlists | doc/records/extraction.md |
| `make assembly` | ac, noise and sp in both modes at tt and ss_cold on signoff's extraction of the assembled core against its three leaves extracted alone, and the straps' capacitance on g, s and d | doc/records/assembly.md |
| `make size` | the sizing script, with the cascode's width against the density at ss_cold and the gate-referred intercept at the four corners, and each two-port also written as a Touchstone file in build/ | tools/sizing_table.md |
| `make cells` | the stage as drawn against cells of 15 fingers and devices of 75, at tt; the record was made on the stage before the low-gain mode, and the script refuses the stage's grouped cascode rows since | doc/records/cells_vs_fingers.md |
| `make twotone` | both targets below | |
| `make twotone-high-gain` | the two-tone test and the single-tone sweep with the stress of every MOS, on transistors at tt, ss_hot, ss_cold, ff_cold and the crossing ss_cold_bcs, with the model beside; the IM3 slope and intercept at -40, -34 and -28 dBm per tone; the corners run side by side, `JOBS` runs at a time each (tools/twotone.py --reuse takes a corner kept by an earlier run of the same circuit and settings); the record was made on the design before the low-gain mode and is not renewed (signoff/pending) | doc/records/twotone.md |
| `make twotone-low-gain` | the same in low gain, on transistors at tt, ss_cold and ff_cold, at -31, -25 and -19 dBm per tone and with a single tone from -40 to +6 dBm | doc/records/twotone_low_gain.md |
| `make diagnosis` | the two-tone test on transistors, on the model, on the model made linear and on the transistors with the mixer stand-in's switches as resistors, at the same five corners; the record was made on the design before the low-gain mode and is not renewed (signoff/pending) | doc/records/linearity_diagnosis.md |
| `make fullband` | gain, S11 and NF from 0.1 to 20 GHz on transistors at tt in both modes and on the model (high gain) at tt and ss_cold | doc/records/fullband.md |
| `make plots` | the datasheet's plots from the last twotone and fullband runs | doc/plots/ |

## xschem

xschem/coaly.sym places Coaly in an xschem schematic, and xschem/mixer_standin.sym
places the mixer stand-in. Each symbol carries its own netlist: its
`spice_sym_def` finds the symbol file among the schematic's symbols and writes
`.include` lines with absolute paths to the circuits/ files beside it (the three
leaves and coaly.sp, or mixer_standin.sp). The netlist therefore simulates from
any folder, whether the symbol was placed by name from the library path or by
its own path. The pins are listed in the symbol's `format` in the order of the
`.subckt` line, and tests/test_xschem.py holds them to it.

xschem/coaly_tb.sch is benches/ac.sp at tt drawn in xschem, with the gain at
2.44 GHz printed as `gain_db`. Its model lines name the kit's corner libraries
without a path, so ngspice finds them through the kit's .spiceinit, which must
sit beside the netlist or in the home folder. For example:

```
make xschem
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/xschem/
cd build/xschem && PDK=ihp-sg13g2 ngspice -b coaly_tb.spice
```

To draw with the symbols, start xschem with `--rcfile xschem/xschemrc` or
append the xschem/ folder to `XSCHEM_LIBRARY_PATH` in your own xschemrc. pytest
netlists the testbench with the same rc file and checks that its gain is within
0.05 dB of benches/ac.sp run on the same leaves at tt.

## Open items

signoff/pending lists every row that is not met and every part of the
specification that is not built yet, each with its reason. CI prints it. Now it
holds the IIP3 margin row of our own (three attempts, doc/failures.rst), the
planted fault replica_one_finger as a listed miss, and the records that are not
all on the final design: the high-gain two-tone record and the diagnosis predate
the low-gain mode, the low-gain record lacks ss_cold, and the record scripts
still take lna_bias from its schematic.
