v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@rf_in @@rf_out @@en @@lg @@iref @@vdd @@vss coaly"
template="name=x1"
spice_sym_def="tcleval(.include [set coaly_circuits [file normalize [file dirname [abs_sym_path [lsearch -inline -regexp [join [xschem symbols]] (^|/)coaly.sym$]]]/../circuits]]/lna_stage.sp
.include $coaly_circuits/lna_tuning.sp
.include $coaly_circuits/lna_bias.sp
.include $coaly_circuits/coaly.sp
)"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rf_in dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=rf_out dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=lg dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=iref dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -30 -25 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {rf_in} -95 -47 0 0 0.2 0.2 {}
T {rf_out} 95 -47 0 1 0.2 0.2 {}
T {en} -95 -7 0 0 0.2 0.2 {}
T {lg} -95 13 0 0 0.2 0.2 {}
T {iref} -95 33 0 0 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 63 0 0 0.2 0.2 {}
