* Test stage for the own extracted netlist: 15 cells of 5 x 2 um and one dummy

.subckt own_stage d g s vss
xm01 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm02 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm03 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm04 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm05 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm06 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm07 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm08 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm09 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm10 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm11 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm12 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm13 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm14 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xm15 d g s vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
xmdummy vss vss vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
.ends own_stage
