# the kit's settings, then the project's own schematics and symbols
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [file normalize [info script]]]/../views]
set netlist_dir [pwd]/build/spice
