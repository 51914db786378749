Coaly datasheet
===============

Coaly is a 2.4 GHz low-noise amplifier for IHP SG13G2. It is an inductively
degenerated cascode of 1.2 V sg13_lv_nmos cells with the kit's RF card
(rfmode=1), and it drives the RF node of a single-balanced nMOS passive mixer
rather than 50 ohm. The gate, source and load inductors (Lg 7.4 nH, Ls 0.7 nH,
Ld 6.5 nH, Q of 10) sit outside the core.

The core has three blocks:

============  ==========  ===========================================================
Block         View        Contents
============  ==========  ===========================================================
lna_stage     drawn       15 input cells and 15 cascode cells of 5 fingers of 2 um,
                          the replica pair at the centre of the rows, two dummies
lna_tuning    drawn       Cdc, Cex, Ctune and Cc as cap_cmim, Rd as one rppd
lna_bias      schematic   replica filter to the gate, enable buffer, cascode gate
                          supply, settle switch
============  ==========  ===========================================================

The input cells carry 4.5 mA at 0.030 mA/um, set by a replica of one cell that
sinks the 0.3 mA reference. The gate is driven through Lg and Cdc, and Cex
from gate to source sets the input's total capacitance so that Ls gives 50 ohm
of real input impedance at the resonance. The drain tank is Ld with Ctune, Rd
damps it, and Cc lifts the mixer node to about 660 ohm at the drain. Enable
switches the cascode gate, while the replica and its filter stay biased.

The drawn core is shown below (``python3 layout/plot_layout.py``).

.. image:: layout_lna_stage.png
.. image:: layout_lna_tuning.png

Pins
----

=======  =========  ===================================================================
Pin      Direction  Meaning
=======  =========  ===================================================================
rf_in    input      RF input from a 50 ohm source, DC-blocked inside by Cdc
rf_out   output     to the mixer's RF node, AC-coupled by Cc
en       input      enable, active high, CMOS levels of vdd
iref     input      reference current of 0.3 mA into the replica's diode node
vdd      supply     1.08 to 1.32 V
vss      ground
=======  =========  ===================================================================

Operating conditions
--------------------

=============.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Part
     - Form
     - Fitted from
   * - gate
     - Rg to an internal gate, Cgg to s, Cgd to d
     - Y parameters at 2.44 GHz
   * - transconductance
     - I0 + gm v + gm2 v^2 + gm3 v^3 of the internal gate voltage, times a soft knee in V(d) - V(casc)
     - DC sweep of the gate, +-50 mV, degree 5
   * - drain
     - Cout and gout from d to vss
     - Y parameters, less the knee's slope
   * - noise
     - channel current from d to s, gate current rising as f^2, and Rg's own thermal noise
     - .noise of the stage with the gate and drain shorted
   * - rep
     - ispec ln(1 + exp((v - vth) / vslope))^2, through iref at the transistors' V(rep)
     - DC sweep of rep

The stage alone is fitted at the operating point of the whole circuit, so every
corner has its own parameters. The model circuit is coaly.sp with xstage
pointed at a wrapper named lna_stage_model, which holds exactly one instance
of the model. Note that nothing may define a second lna_stage: ngspice keeps
the first definition, and the model circuit would quietly run the transistors.

The polynomial is meant for small signals. It does not compress as the
transistors do, so we take P1dB and the largest safe input from the
transistors only.

Linearity on transistors
------------------------

The two-tone and single-tone sweeps run on the transistors at three corners
(``make twotone``, recorded in *Coaly linearity on transistors and on the model*, 2026-12-25,
own extracted netlist). IIP3 is from the worse IM3 product with -40 dBm per
tone at 2.435 and 2.445 GHz.

=======  ====================  ================  ==============  ======================
Corner   IIP3, transistors     IIP3, model       Input P1dB      Drain under 1.6 V up to
=======  ====================  ================  ==============  ======================
tt       -5.05 dBm             -6.63 dBm         -16.9 dBm       -26.1 dBm
ss_cold  -12.03 dBm            -11.85 dBm        -10.8 dBm       -21.8 dBm
ff_cold  -6.23 dBm             -4.78 dBm         -21.2 dBm       -31.2 dBm
=======  ====================  ================  ==============  ======================

The model's IIP3 here is the sign-off run's, and ``make twotone`` gives the
same figures with its own fit. Note that at ss_cold the
transistors come 0.03 dB short of the -12 dBm that the specification sets on
the model, and the model is 0.18 dB more optimistic there. ss_cold is the
corner with the least headroom (1.08 V at -40 C), and the gain first expands
by up to 1.2 dB with drive before it compresses. The specification's row is
met on the model at every corner. We record the transistors' figure here so
that a user planning for a blocker at ss_cold does not count on more.

.. image:: plots/twotone_tt.png
.. image:: plots/twotone_ss_cold.png
.. image:: plots/twotone_ff_cold.png
.. image:: plots/compression_tt.png
.. image:: plots/compression_ss_cold.png
.. image:: plots/compression_ff_cold.png

Full band
---------

Gain, S11 and NF from 0.1 to 20 GHz at tt (``make fullband``, recorded in
*Coaly from 0.1 to 20 GHz*, 2026-12-25, own extracted netlist). In the band the
least gain is 16.66 dB, the worst S11 -18.25 dB and the worst NF 1.66 dB. The
gain peaks at 16.88 dB at 2.40 GHz and is 3 dB down at 2.12 and 2.75 GHz.

The same sweep runs on the model circuit at tt and at ss_cold, where both model
rows have their least margin. At tt and 2.44 GHz the model is 0.26 dB low in
gain and 0.08 dB high in NF. Its input resonance lands at 2.413 GHz against the
transistors' 2.467 GHz, so its S11 at 2.44 GHz reads 8.3 dB better (-28.6
against -20.3 dB). The fit pins the admittances at 2.44 GHz only, so we use the
model for gain and linearity in the band and the transistors for S11. Away
from the band the model's gain differs by -1.0 to +3.3 dB from 5 to 20 GHz.
The plots show the model at tt dashed.

.. image:: plots/fullband_gain_s11.png
.. image:: plots/band_gain_s11.png
.. image:: plots/fullband_nf.png

Gain stage devices
------------------

The gain stage is an input row of 15 sg13_lv_nmos cells under a cascode row of
15 more. Every cell has 5 fingers of 2 um at L = 0.13 um, uses the kit's RF
card and is an instance of its own. ``make size`` writes the sizing table and
``make cells`` the record *Cells against fingers*.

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

======.. list-table::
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
   * - replica_one_finger
     - the replica pair drawn and netlisted as one finger of 2 um, in both views
     - model IIP3 (coaly)

With the replica as one finger, the mirror ratio becomes 75, the input cells
run at five times the density, and the model's IIP3 falls to -14.6 dBm at
ff_cold. The gain also falls to 7.1 dB at ss_hot.
