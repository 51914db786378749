* Coaly gain stage: input and cascode cells, replica pair, dummies

.subckt lna_stage g s d casc rep vdd vss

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
xm2_01 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_02 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_03 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_04 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_05 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_06 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_07 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_08 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_09 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_10 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_11 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_12 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_13 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_14 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_15 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_16 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_17 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_18 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_19 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_20 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_21 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_22 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_23 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_24 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_25 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_26 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_27 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_28 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_29 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2_30 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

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
