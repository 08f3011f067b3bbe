# ------------------------------------------------------------------------------
# xschemrc    Kit setup plus the project's symbol folder
# ------------------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist the top level as a subcircuit
set top_is_subckt 1
