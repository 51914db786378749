* Coaly gain stage: input and cascode cells, replica pair, dummies

.subckt lna_stage g s d casc rep vdd vss

* input cells, 15 x (5 x 2 um), rfmode=1
* Cells, not fingers: each cell carries the card's 40 ohm gate term, so 15 cells
* give about 0.7 ohm of fingers + 40/15 = 3.4 ohm. 0.030 mA/um keeps 30 mV of
* spare headroom at ss_cold.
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

* cascode cells, same cell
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

* replica pair
* One input cell under one cascode cell gated from vdd, so its drain sits near
* the input cells' drain. iref enters at rep, the diode node.
xmr1 rmid rep vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmr2 rep vdd rmid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* row-end dummies
xmd1 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmd2 vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* The wire loads of the buses come from the extracted layout, so the
* schematic keeps no estimate of them (LVS refuses ideal capacitors).

.ends lna_stage
