# ------------------------------------------------------------------------------
# slack.tcl    worst routed slack at one Liberty corner
# ------------------------------------------------------------------------------

set corner  $::env(SHEARCAP_CORNER)
set files   {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
set liberty [dict get $files $corner]
source [file join [file dirname [info script]] routed.tcl]

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "setup_%s_ns = %.4f" $corner $setup]
puts [format "hold_%s_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
