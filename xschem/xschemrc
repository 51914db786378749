# Coaly's symbols, the netlists in build/xschem

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [file normalize [info script]]]/../build/xschem]
