# ------------------------------------------------------------------------------
# routed.tcl    routed sar_logic under one sky130_fd_sc_hd Liberty
# ------------------------------------------------------------------------------

# The sourcing script sets liberty to a file name of the kit's hd library.

set results $::env(SHEARCAP_RESULTS)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty
read_verilog $results/6_final.v
link_design sar_logic
read_spef $results/6_final.spef
read_sdc $::env(SHEARCAP_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
