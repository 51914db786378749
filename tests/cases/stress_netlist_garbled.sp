* Flattening case, garbled: xb gives two nodes for the three ports of cell

.subckt cell drain gate source
xm1 drain gate source 0 sg13_lv_nmos w=1u l=0.13u ng=1
xr1 drain gate 0 rppd w=1u l=2u
.ends cell

.subckt pair out in vss
xa out in tail cell
xb tail in cell
* pMOS to a vdd of its own, written over two lines
xp out in
+ vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends pair

vsupply vdd 0 1.2
xtop rf_out rf_in 0 pair
xc1 d g 0 cell
xc2 d g 0 cell

.control
save rf_out d
tran 1p 1n
.endc
.end
