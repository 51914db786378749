v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@rf @@lo @@lo_b @@vss mixer_standin"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lsearch -inline -regexp [join [xschem symbols]] (^|/)mixer_standin.sym$]]]/../circuits/mixer_standin.sp]
)"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rf dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=lo dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=lo_b dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -45 -35 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {rf} -55 -27 0 0 0.2 0.2 {}
T {lo} -55 -7 0 0 0.2 0.2 {}
T {lo_b} -55 13 0 0 0.2 0.2 {}
T {vss} 5 23 0 0 0.2 0.2 {}
