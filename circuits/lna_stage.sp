* Coaly gain stage: input and cascode cells, replica pair, dummies

.subckt lna_stage g s d casc casc_hg casc_lg rep vdd vss

* input cells, 15 x (5 x 2 um), rfmode=1
* Cells, not fingers: each cell carries the card's 40 ohm gate term, so 15 cells
* give about 0.7 ohm of fingers + 40/15 = 3.4 ohm. 0.030 mA/um keeps the input
* cells near minimum-noise density within the supply.
xm1_01 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_02 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_03 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_04 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_05 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_06 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_07 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_08 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_09 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_10 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_11 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_12 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_13 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_14 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm1_15 mid g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* cascode cells, 30 x (5 x 2 um), two over each input cell
* Half the density of the input cells lowers VGS2 by about 60 mV at ss_cold, so
* the input cells keep about 90 mV beyond VDSAT1 + 0.1 V there instead of 30 mV.
* Low gain steers the current at this row: 6 of the 30 stay on d and the other
* 24 hand their current to 24 dump cells on vdd, so the step is 20 log(30/6) =
* 14.0 dB at every corner, with mid, the match and the current unchanged.

* always on, 6 cells in three columns beside the replica
* The split adds the steering cells' partition noise in low gain, which grows as
* N (N - K) / K referred to the input. With 4 of 30 low gain's NF reached 10 dB at
* ss_hot; 6 of 30 keeps it near 8 dB and the drain swing at -10 dBm near 0.45 V
* at ff_cold, inside the 1.65 V gate-drain limit of the parked cells.
xm2a_1 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_2 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_3 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_4 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_5 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_6 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* on in high gain, gates parked one threshold above vss in low gain
xm2b_01 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_02 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_03 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_04 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_05 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_06 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_07 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_08 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_09 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_10 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_11 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_12 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_13 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_14 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_15 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_16 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_17 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_18 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_19 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_20 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_21 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_22 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_23 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_24 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* dump cells, on in low gain, gates parked in high gain
* Like the cascode cells, so the current splits by count. Off they add about
* 7 fF each to mid.
xm3_01 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_02 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_03 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_04 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_05 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_06 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_07 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_08 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_09 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_10 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_11 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_12 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_13 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_14 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_15 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_16 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_17 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_18 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_19 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_20 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_21 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_22 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_23 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_24 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* dump drain resistor, about 40 ohm
* The 6 cells on d lose part of their share to their own output conductance
* against the tank, and the tank sits higher in low gain, where 24 of its cells
* are off. Both make the step larger than 20 log(30/6). This resistor takes the
* same kind of share from the dump cells and centres the step on its design
* value. It is 8 um by 0.95 um rather than 5 um by 0.5 um, so that each head
* holds 23 contacts, and at 3.6 mA no contact carries more than 0.16 mA.
xrdump vdd dump vss rppd w=8u l=0.95u

* return for the dump current, about 2.9 pF
* The dump cells put their share of the RF current into vdd. This brings it back
* to vss beside them rather than through the supply's bond wire.
xcdump vdd vss cap_cmim w=64u l=30u

* replica pair
* One input cell under two cascode cells gated from vdd, the same ratio as the
* rows, so its drain sits near the input cells' drain. iref enters at rep, the
* diode node.
xmr1 rmid rep vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmr2_1 rep vdd rmid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmr2_2 rep vdd rmid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* row-end dummies
xmd1 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmd2 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* The wire loads of the buses come from the extracted layout, so the
* schematic keeps no estimate of them (LVS refuses ideal capacitors).

.ends lna_stage
