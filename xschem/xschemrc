# The kit rc reads its variant from $PDK, which other flows may set to another kit
# such as sky130A. We pin it, or the kit rc stops halfway.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
