# The kit rc reads its variant from $PDK, which other flows on the same machine may set
# to another kit (sky130A here). We pin it, or the kit rc stops halfway.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
