* Test stage for the own extracted netlist: cascode and dump cells of 5 x 2 um on
* three gate nets, 4 always on, 26 for high gain and 26 for low gain, and one dummy

.subckt own_groups d dump casc casc_hg casc_lg mid vss
xm2a_1 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_2 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_3 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2a_4 d casc mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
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
xm2b_25 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm2b_26 d casc_hg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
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
xm3_25 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm3_26 dump casc_lg mid vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmdummy vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
.ends own_groups
