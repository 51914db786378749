# LEF abstract of coaly_core from its GDS, run by `make lef` from the project's root

gds read build/gds/coaly_core.gds
load coaly_core

# The port labels are plain texts in the GDS, so Magic makes them ports here.
select top cell
port makeall
if {[port last] != 9} {
    puts stderr "write_lef: coaly_core has [port last] ports, not 9"
    exit 1
}

lef write build/lef/coaly_core.lef -hide
quit -noprompt
