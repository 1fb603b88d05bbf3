# xschem set-up for bomvar: the kit's, plus this folder for the project's own symbols.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [pwd]/build/netlist
