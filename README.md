# Coaly

Coaly is a 2.4 GHz low-noise amplifier IP for the radio of a wireless
microcontroller on IHP SG13G2. It is an inductively degenerated cascode of
1.2 V sg13_lv_nmos cells with the kit's RF card (rfmode=1), and it drives the RF
node of a single-balanced nMOS passive mixer rather than 50 ohm. The gate, source
and load inductors are lumped models with a Q of 10 and sit outside the core.

This is the first cut. Every block is transistors and kit passives, and every
row of the specification except the model's is met on the schematic at all four
corners. Nothing is drawn yet.

## Block diagram

```
                     vdd ----------+--------------+
                                   |              |
                              Ld 6.5 nH       Rd 7.8 kohm
                                   |              |
                                   +------+-------+--- d ---Cc---> rf_out ---> mixer
                                          |           Ctune to vss
                                   M2: 15 cells, gate casc
                                          |
 rf_in ---Lg 7.4 nH--- gi ---Cdc--- g ---M1: 15 cells of 5 x 2 um, rfmode=1
 (50 ohm source)                    |       |
                                   Cex------+ s
                                            |
                                         Ls 0.7 nH to vss

 iref = rep, the diode node of the replica (one M1 cell under one M2 cell gated from vdd) ---Rf---+---Rb---> g
                                                                                                    Cf
 en   ---> buffer ---Rcas---> casc (Ccas to vss); a settle switch ties g to rep for 100 ns after each rising edge of en
```

| Block | File | Contents |
|---|---|---|
| lna_stage | circuits/lna_stage.sp | 15 input cells, 15 cascode cells, the replica pair, two dummies |
| lna_tuning | circuits/lna_tuning.sp | Cdc, Cex, Ctune, Cc (cap_cmim) and Rd (rppd) |
| lna_bias | circuits/lna_bias.sp | replica filter to the gate, enable buffer, cascode gate supply, settle switch |
| inductor | circuits/inductor.sp | lumped L with the winding resistance 2 pi f0 L / q |
| coaly | circuits/coaly.sp | top level, with Lg, Ls and Ld |
| mixer_standin | circuits/mixer_standin.sp | next-stage load of every testbench |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, DC-blocked inside |
| rf_out | output | to the mixer's RF node, AC-coupled by Cc |
| en | input | enable, active high, 1.2 V CMOS |
| iref | input | bias reference current of 0.3 mA, sunk by the replica's diode node, which sits at least 0.3 V below vdd |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

All figures below come from one `signoff run signoff/coaly.toml` of the
committed design (2026-12-25), on the schematic netlist. The corners are tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C,
wcs) and ff_cold (1.32 V, -40 C, bcs). Mismatch rows use 16 fixed-seed samples
at tt. The worst value over the corners is given with the corner it came from.

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| Transient gain, typical (function_tt) | at least 12 dB | 16.43 dB | tt | tran | met |
| Transient gain (function) | at least 12 dB | 16.14 dB | ff_cold | tran | met |
| Gain, 2.40 to 2.48 GHz | at least 12 dB | 15.73 dB | ff_cold | ac | met |
| Noise figure at 2.44 GHz | at most 4.0 dB | 1.99 dB | ss_hot | noise | met |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.1 dB | ff_cold | ac | met |
| Rollett K, 0.1 to 20 GHz | above 1 | 6.56 | ss_hot | sp | met |
| Rollett abs(delta), 0.1 to 20 GHz | below 1 | 0.664 | ss_hot | sp | met |
| Supply current at 1.2 V | at most 5.5 mA | 4.68 mA | tt | idle | met |
| Supply current under mismatch | at most 5.5 mA | 4.99 mA | tt, sample 9 | idle | met |
| Gain under mismatch | at least 12 dB | 16.05 dB | tt, sample 13 | ac | met |
| Noise figure under mismatch | at most 4.0 dB | 1.69 dB | tt, sample 13 | noise | met |
| IIP3 at 2.44 GHz, model | at least -12 dBm | not measured | | model | pending |
| Model gain against transistors | within 0.5 dB | not measured | | model | pending |
| Stretch: noise figure | at most 3.0 dB | 1.99 dB | ss_hot | noise | met (gates nothing) |
| Stretch: S11 | at most -10 dB | -17.1 dB | ff_cold | ac | met (gates nothing) |

The model rows wait for the Verilog-A model of lna_stage. Until then the
transistor two-tone record stands in for linearity: an IIP3 of -3.7 dBm and an
input P1dB of -15.8 dBm at tt (`make twotone`, doc/records/twotone_tt.md). The
drain stays under the card's 1.6 V up to an input of -25.7 dBm at tt.

Figures at tt from `make bench-tt` (2026-12-25), schematic, no mismatch:

| Bench | Figures | Wall time |
|---|---|---|
| ac | gain 16.43 dB at 2.44 GHz, 16.40 and 16.35 dB at the band edges, S11 -21.0 dB, switch on-resistance 34.1 ohm | 1.1 s |
| noise | NF 1.66 dB, half of the added noise from the winding of Lg | 1.1 s |
| sp | K 6.56, abs(delta) 0.639 | 1.2 s |
| idle | 4.685 mA, 0.300 mA before enable, 90 % of the current 21.6 ns after en | 2.7 s |
| tran | 16.43 dB, drain peak 1.243 V | 11.6 s |

A whole `signoff run` takes about 16 s of wall time on 8 cores.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
  is listed in signoff/pending.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 PDK under
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with the packages in requirements.txt (numpy, scipy, scikit-rf,
  pytest, matplotlib).

## Use

```
make setup       # Python packages
make bench-tt    # every testbench once at tt, with its figures and time
make test        # pytest, then signoff run on each configuration in signoff/
make crossings   # every bench once at the corner crossings, outside CI
```

`make test` is the test command, and CI (`.ci/run`) calls it. Other targets
write records: `make size` runs the sizing script (tools/sizing_table.md) and
`make twotone` the transistor two-tone at tt. `make crossings` runs the five benches
at the crossings that the specification's ranges allow beyond the sign-off corners
(ff hot at 1.08 V, ff cold with wcs passives, ss cold and hot with bcs passives,
ss hot at 1.32 V) and writes doc/records/crossings.md. `make bench-tt` and
`make test` run `make setup` first.

## Open items

signoff/pending lists every row that is not met and every part of the
specification that is not built yet, each with its reason. CI prints it.
