Design review
=============

The architecture was reviewed before any design work, against the requirements
alone. Concrete cases were worked with hand arithmetic and small nodal models,
without circuit simulation, and only faults that could be shown with a failing
case were reported. Every finding below was fixed in the architecture before
the work it concerns was done. No limit was eased.

The last column names the run that covers each finding. Where that run is not
built yet, the finding is marked pending and the same item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget had left out Rd, the Miller capacitance of Cgd1 and the
       Q = 10 losses in the real part of Zin. Worked through, the band-edge gain
       at ss_hot and ss_cold with wcs capacitors, extracted, came to 11.1 to
       12.3 dB.
     - critical
     - Budget 16 dB at tt with Rd, the losses and the Miller term. Ct about
       0.68 pF, Ls set for 50 ohm with losses, R' about 600 ohm, Rd from the
       stability run, resonances centred 1.5 % high.
     - ac bench at every corner (gain_min_db, gain_2g40_db, gain_2g48_db),
       and the crossings with the opposite passives (``make crossings``,
       doc/records/crossings.md).
   * - R2
     - The mixer switch's on-resistance falls when cold, so the cold corners
       are gain corners. Hand model at ss_cold with wcs capacitors: 12.25 dB.
     - major
     - Cold corners budgeted for gain, on-resistance printed.
     - ac bench at ss_cold and ff_cold (switch_ron_ohm).
   * - R3
     - With enable at the input gate the bias settles through Rb into Cdc and
       the input capacitance, 0.4 to 2.7 us after en rises. At 100 ns the main
       current was 9 % of its final value, so tran and idle would read too
       early.
     - major
     - Enable switches the cascode gate. The replica and its filter stay
       biased, casc falls over at least 10 ns, and idle reads the current in
       two windows that must agree.
     - idle bench (idd_ma in two windows, idd and V(g) from 50 ns to 1 us
       after en, t_enable_ns). At ss_cold, run once with
       ``signoff sim signoff/coaly.toml idle --corner ss_cold`` (2026-12-25):
       4.622 and 4.619 mA in the two windows, 90 % of the current 34 ns after
       en.
   * - R4
     - A plain transconductor cannot stand in for lna_stage. The rep port has
       no DC path and the drain capacitance is missing, so the model gain was
       1.25 dB off at tt and there was no operating point.
     - major
     - The model keeps lna_stage's ports, a DC branch at rep, the drain
       admittance and the gate-to-drain coupling, fitted from Y parameters.
     - The model bench (benches/model.py) at every corner of the sign-off
       run: V(rep) of the model within 0.001 mV of the transistors',
       gain_error_db 0.21 to 0.41 dB, y22 within 0.001 %. tests/test_model_fit.py
       checks the fit on a signal of known gm and gm3.
   * - R5
     - The drain swings about 30 times the incident voltage, so linearity is
       limited at the drain as well as at the gate. At -12 dBm the drain would
       swing 2.5 V. A transconductor model would pass IIP3 while the
       transistors compress.
     - major
     - R' near 600 ohm, two-tone at -40 dBm per tone, drain knee in the model,
       gate-referred intercept checked in the sizing script.
     - ``make twotone``: the transistor two-tone at the four corners and the slow crossing on
       our own extracted netlist, recorded with P1dB and the largest safe
       input beside the model's IIP3 at the same corner. The model's knee is fitted
       from a DC sweep of the drain. P1dB and the largest safe input are in
       the datasheet.
   * - R6
     - signoff simulates extracted RF devices finger by finger. That divides
       the card's per-cell gate resistance by the finger count and adds up to
       20 % of gate capacitance. Gain fell by about 0.9 dB at tt and 1.05 dB at
       ss_cold and the input resonance moved 3.5 % down, while NF barely moved.
     - major
     - Sign the drawn cells off on the project's own extracted netlist (the
       schematic's cells with Magic's capacitances) and record the
       finger-by-finger figures beside it.
     - ``make extraction`` (doc/records/extraction.md): ac, noise and sp at
       tt and ss_cold on the schematic, on our own extracted netlist and on
       signoff's finger-by-finger netlist. On the finger-by-finger netlist the
       gain is 0.5 to 0.6 dB lower and the input resonance 3.3 to 3.8 % lower
       than on ours, while NF moves by about 0.01 dB.
   * - R7
     - The relation for Lg subtracted the reactance of Cdc instead of adding
       it, which would put the input resonance low by 0.4 to 1.4 nH of Lg.
     - minor
     - Lg = 1/(w0^2 Ct) + 1/(w0^2 Cdc) - Ls.
     - ac bench at tt (S11 over the band).
   * - R8
     - The CI time was understated. Faults run last and in series, and
       finger-by-finger extraction multiplies the devices about 5.6 times,
       which gave 18 to 21 minutes.
     - minor
     - Own extracted netlist, fast enable, tone only after settling, faults
       aimed at short benches, times per bench recorded.
     - Bench times at tt in the datasheet, whole signoff run timed in CI.
   * - R9
     - At ff_cold with a -30 dBm tone the drain reaches 1.32 V plus about
       0.4 V of swing, above the 1.6 V that the first plan took for the
       card's limit. R23 replaced that figure, which is no limit of the card
       or of the process specification, by the device-stress figure.
     - minor
     - Main-function tone at -40 dBm, vd_max printed, input power limit in the
       datasheet.
     - tran bench (vd_max and the stress margin at its -40 dBm tone) and
       ``make twotone`` (largest safe input from the device-stress figure).
   * - R10
     - The DC drop across the winding of Ls lifts the source by about 6 mV,
       which the replica does not see, so the main current is about 5 % low.
     - minor
     - Budget the 5 %, or a scaled resistor in the replica's source.
     - idle bench (main_ratio, the main current over 15 times iref).
   * - R11
     - Mismatch takes the supply current close to its limit. With 4.96 mA
       nominal the 3-sigma current was 5.40 mA against 5.5 mA.
     - minor
     - Nominal total of 4.8 mA.
     - idd_mismatch row, 16 fixed-seed samples at tt.
   * - R12
     - Cex dilutes the noise of Rg, so its share of F - 1 is about 0.01, not
       0.08. A merged-cell slip may move NF by only a few tenths of a dB.
     - minor
     - Budget corrected. Planted faults are chosen so that their effect
       exceeds the margin of the row they target, never by weakening the
       design.
     - The three planted faults' own runs, each with ``signoff run ...
       --only faults`` and in every CI run: source_on_vss (S11 rises to
       -2.5 dB at ff_cold against -8 dB), input_cell_as_dummy (caught by
       LVS) and replica_one_finger (the model's IIP3 falls to -14.6 dBm at
       ff_cold against -12 dBm).

Checked with no fault found: DC paths and port wiring, S11 at tt (about -22 to
-30 dB by hand), K at ff_cold (above 5 in the hand model), the headroom of M1 at
0.03 mA/um, and the component sizes (cap_cmim about 667 um2/pF, rppd 260 ohm/sq).

Review of the first cut and of the drawn-core plan
--------------------------------------------------

The first cut was read as a designer would read it and run at the crossings.
The plan for the drawn core, the model and the planted faults was then worked
through against signoff's configurations and the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Once a cell has an extracted key, ``signoff extract`` hands that netlist
       back instead of Magic's. A script that reads it stops on a clean clone,
       or on a used machine reprocesses its own stale output.
     - major
     - signoff/coaly_core.toml has layout keys only. Magic's netlist comes from
       ``signoff extract signoff/coaly_core.toml --to build/magic`` and
       layout/own_netlist.py refuses an input that is not headed as Magic's
       extraction.
     - tests/test_own_netlist.py (an input headed as our own extraction
       fails), and CI, which builds from an empty build/.
   * - R14
     - Transistors copied from the schematic carry pre_layout=1, which adds
       about 21 fF to each of Cgs1 and Cgd1 on top of Magic's capacitors. A
       stage drawn as 5 cells of 15 fingers, or one of 75, would still match
       LVS and pass as 15 cells of 5.
     - major
     - layout/own_netlist.py counts cells and fingers from the GDS, fails where
       they differ from the schematic, and writes pre_layout=0 on every
       transistor.
     - tests/test_own_netlist.py (15 cells of 5 pass, 5 of 15 and 1 of 75
       fail, every transistor line carries pre_layout=0), and the extraction
       record beside the schematic's pre_layout=1 figures.
   * - R15
     - The model bench would compare the transistors with themselves, because
       ngspice keeps the first definition of lna_stage.
     - critical
     - The model circuit is built from coaly.sp with xstage pointed at a
       wrapper named lna_stage_model, and the bench lists all three leaves.
     - tests/test_model_deck.py (no sg13_lv_nmos under xdut.xstage and
       exactly one model instance in the model deck), the fits written under
       each run's own folder, and the bench's transistor gain, which equals
       ac.gain_db at every corner of the sign-off run.
   * - R16
     - signoff copies the project with its built files, so a slip in a drawn
       block would meet the clean GDS and netlist, and a layout patch with no
       rebuild would pass LVS.
     - major
     - Every fault's build remakes what its patch touches. The layout fault
       rebuilds the GDS (``make gds``), the circuit fault the whole chain
       (``make core``). The plain circuit fault sits in coaly.sp, which stays
       a schematic.
     - ``signoff run ... --only faults`` on both configurations: LVS catches
       input_cell_as_dummy, spec:s11 catches source_on_vss, and spec:iip3
       catches replica_one_finger, a slip made in both lna_stage.sp and
       draw_core.py whose build remakes the GDS, Magic's extraction and our
       own netlist.
   * - R17
     - At ss_cold the iref pin sat at 0.835 V, 0.245 V below vdd, so an
       on-chip pMOS reference would leave saturation. About 100 mV of that was
       the 260 ohm entry resistor in front of the replica's diode node.
     - minor
     - The entry resistor is removed, so iref is the replica's diode node.
     - idle bench (v_iref, iref_headroom_v) and the iref_headroom row at every
       corner, 0.343 V at ss_cold. The crossings record gives 0.343 V at ss,
       -40 C with bcs passives.
   * - R18
     - After en was low for 30 ns the settle delay was still charged, so the
       settle switch stayed open at the next enable. The current read 4.725
       against 4.685 mA about 100 ns after en (tt).
     - minor
     - An nMOS driven by enb empties the delay capacitor within about 6 ns of
       en falling, so every enable closes the switch.
     - idle bench (30 ns disable, reenable_gap_pct) and the reenable row at
       every corner, 0.10 % at worst. The crossings record gives 0.11 % at
       worst.

Checked with no fault found: the core configuration states its own four
corners, LVS refuses the estimated wire loads (which the drawn blocks dropped),
lna_stage ties one ground, LVS enforces the MIM plate order and catches a
floating gate or a wrong pin once the GDS is rebuilt, and the CI time with the
fault rebuilds.

Review of the plan beyond the specification
-------------------------------------------

With every row of the specification met, the plan gained three steps: linearity
margin in high gain with a device-stress figure and a more accurate model, a
low-gain mode, and the whole core drawn with its integration views. That plan
was read against the requirements, the built circuits and their records,
hunting faults at limits, errors and mode changes and against the budgets, by
hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Raising Ct spends gain at every corner to mend a deficit that only the
       slow cold corner has. Bought with Ct alone, 3 dB more IIP3 at ss_cold
       takes the gain at the ff crossing with wcs passives from 15.51 to about
       12.0 to 12.5 dB, 0 to 0.5 dB above the specification's 12 dB. NF rises
       from 1.99 to about 2.45 dB, because the input cells' channel noise grows
       as Ct squared while the shorter Lg takes only about 0.06 off the noise
       factor.
     - major
     - Diagnose the headroom at ss_cold first (VDS1 - VDSAT1 and the sign of
       gm3 against the cascode cell count and the density), restore it through
       the cascode, and use Ct only for the rest. Gain is judged at the ff
       crossing with wcs passives, with the low-gain devices in place.
     - ``make twotone`` at tt, ss_hot, ss_cold, ff_cold and the slow crossing
       with bcs passives at -40 C, ``make crossings``, the sizing script's
       gate-referred intercept at the four corners (``make size``), and the
       two-tone test with the stage or the mixer made linear
       (``make diagnosis``).
   * - R20
     - An assembly listed beside its own leaves hides them. With coaly_core
       listed in signoff/coaly_core.toml, ``signoff extract`` no longer yields
       lna_stage and lna_tuning, so our own extracted netlist goes missing or
       stale and no locked row can run. stage_gm, tuning_c and the LVS item
       that the layout fault must fail are lost with it. A configuration of
       kind models runs no DRC or LVS, so a leaf with a layout key in
       coaly.toml alone is never checked. A model bench whose cell list lacks a
       leaf of coaly.sp fails iip3 and model_gain at every corner.
     - major
     - signoff/coaly_core.toml stays a configuration of leaves, and lna_bias
       joins it with DRC, LVS and one row. The assembly gets a kind-analog
       configuration of its own, and the model bench names every leaf.
     - signoff/coaly_core.toml lists lna_stage, lna_tuning and lna_bias, each
       with DRC, LVS and one row (stage_gm, tuning_c, bias_hg_settle), and the
       assembly coaly_core has signoff/coaly_assembly.toml to itself, with DRC,
       LVS, its LEF and the g_strap row. The model bench names the three
       leaves. The CI run of commit d7356e3 from an empty build/ ended
       SIGNOFF PASS on coaly_core and coaly_assembly, LVS caught the layout
       fault input_cell_as_dummy, and coaly's every row ran, ending SIGNOFF
       OPEN only on the IIP3 margin row and the listed miss, both in
       signoff/pending.
   * - R21
     - A switched shunt at the drain sets the low-gain step against a load
       that moves over corners. The high-gain load at d follows the mixer
       switch's on-resistance and Cc, so with 125 ohm of shunt the step is
       9.8 dB at ss_hot and 14.4 dB at ff_cold.
     - major
     - Set the step by a ratio of like parts. Current is steered at the
       cascode, with K of the N cascode cells on d in low gain, so the step is
       20 log(N/K) at every corner.
     - The row lg_step of signoff/coaly.toml (ac_lg bench) holds the step
       within 1 dB of 20 log(30/6) = 14.0 dB at the four sign-off corners, and
       ``make crossings`` runs it at the six crossings. Six of the 30 cells stay
       on d rather than 2 of 15 (the design failure notes on the step and on
       low gain's noise figure give why), and a 40 ohm resistor in the dump
       cells' drains centres the step.
   * - R22
     - The shunt's cost in high gain was under-budgeted, and sign-off could not
       see it. The plate-to-substrate capacitance of the shunt's MIM (about
       30 fF) and the off switch (40 to 48 fF) put about 75 fF on d against
       55 fF of Ctune, with about 9 kohm of loss. That costs about 0.5 dB of
       gain, not 0.1 dB, and Magic extracts capacitance only, so the loss never
       shows in the extracted netlist.
     - minor
     - The shunt is replaced by current steering, and the dump cells'
       capacitance on mid (about 7 fF a cell) is budgeted. Where a MIM hangs on
       an RF node, its substrate network is taken from the kit's RF MIM model.
     - ac, noise, sp, tran and the model bench at every sign-off corner with
       the low-gain devices in place and off (the high-gain rows of
       signoff/coaly.toml), and ``make crossings``. No MIM hangs on an RF node
       for the mode: Cdump sits between vdd and vss.
   * - R23
     - The stress figure missed pumped nodes, parked gates and current
       density. An off switch whose drain has no DC path pumps to about
       A - Vth and reaches a VGD of 1.65 V at about 1.05 V of swing, settling
       over microseconds, so a short run reads the safe input about 2.5 dB
       high. A cascode cell turned off with its gate at vss sees V(d) across
       gate and drain, 1.65 V at about 0.35 V of swing at ff_cold. At -10 dBm a
       resistor in the signal path carried 3.9 to 4.5 mA rms against the
       1.2 mA/um that rppd allows.
     - minor
     - Every node that a swing can pump gets a DC path, and the run lasts until
       it settles. Off cells' gates are parked so that V(d) minus the gate
       stays within 1.65 V. The stress figure covers every MOS that a signal
       reaches, on or off, and the wires and resistors that carry the stage's
       current are measured against the current densities of the SG13G2
       Process Specification (sections 2.8 and 2.15).
     - The device-stress figures of the power sweeps of ``make twotone``
       (high gain, on the design before the mode) and ``make
       twotone-low-gain`` (low gain), and of the tran, tran_lg and mode
       benches at every sign-off
       corner (rows stress, lg_stress and mode_stress), with every MOS that a
       signal reaches, parked cells and dump cells included. Off cells' gates
       sit one threshold above vss. The current-density figures of
       layout/rules.py cover the dump path and Rdump.

Checked with no fault found: the mode change with en low or during the enable
settle (no DC path changes, and the settle switch holds g), the input match in
low gain (it moves about 2 %), stability in both modes, the stress limits as
transcribed from the process specification, Ct raising IIP3 dB for dB, the
model's RC node under OpenVAF (gm refitted to abs(y21)), and the sign-off rows
kept on the leaves with the assembly as a record.

Review of the linearity work
----------------------------

The linearity work was reviewed once it was built, from its circuits, records,
plots and rule-script output, with twelve corner crossings run beside them.
Every row of the specification held there, and two findings were repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The IIP3 quoted at ff_cold holds over a narrow range. The transistors'
       IM3 there rises 3.5 dB per dB from -40 to -34 dBm per tone and about
       6 dB per dB above, so the intercept falls from about -4.8 dBm (taken at
       -34 dBm) to about -14 dBm (taken at -28 dBm). The single-tone P1dB of
       -19.5 dBm sits about 16 dB below the -40 dBm intercept, where the
       usual relation puts it about 10 dB below. The -40 dBm figure lies where
       the stage's third-order term cancels part of the mixer switch's.
     - minor
     - The two-tone test gives the IM3 slope from -40 to -34 and from -34 to
       -28 dBm and the intercept at each level, and says where a slope departs
       from 3 by more than 0.5 dB per dB. The datasheet gives each intercept
       with its slope and the range over which it holds, and says that drain
       compression sets the usable linearity at ff_cold.
     - ``make twotone`` (slopes and intercepts at every corner it runs) and
       its tests of the slope code on a known cubic and a known fifth-order
       case.
   * - R25
     - The current density was judged at the wrong corner. layout/rules.py
       took the largest idle current of the sign-off corners, 4.486 mA in the
       stage at ff_cold. The process specification's limits hold at 105 C,
       and ff, 85 C and 1.32 V with bcs passives draws 4.761 mA in the stage,
       where mid's 2.4 um Metal3 landing ran at 99 % of its limit and the
       Metal4 bridge at 85 %.
     - minor
     - The rule script takes that crossing's idle current too and prints each
       part's share of its limit. The landing and the mid bus were widened to
       3.2 um, the bridge and the s and d buses to 3.4 um, and the replica's
       source got its own Metal3 strap to vss in place of the guard ring's
       0.32 um of Metal1 (84 %). The kit cells' 0.28 um Metal1 strips showed
       88 % only because the script put a cell's whole current on each strip.
       A strip now takes the part that the fingers beside it conduct (two of
       five at most), 35 %, and a dummy takes none.
     - ``make rules`` in CI, whose largest share at that crossing is 74 %
       (mid's Metal3), and ``make crossings``, which runs every bench there.
