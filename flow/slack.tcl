# ------------------------------------------------------------------------------
# slack.tcl    worst routed slack at one Liberty corner
# ------------------------------------------------------------------------------

set results $::env(SHEARCAP_RESULTS)
set corner  $::env(SHEARCAP_CORNER)
set files   {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $files $corner]
read_verilog $results/6_final.v
link_design sar_logic
read_spef $results/6_final.spef
read_sdc $::env(SHEARCAP_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "setup_%s_ns = %.4f" $corner $setup]
puts [format "hold_%s_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
