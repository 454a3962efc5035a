# ------------------------------------------------------------------------------
# power.tcl    routed logic power at 1 MHz, one Liberty corner
# ------------------------------------------------------------------------------

set corner  $::env(SHEARCAP_CORNER)
set files   {slow sky130_fd_sc_hd__ss_n40C_1v60.lib
             typical sky130_fd_sc_hd__tt_025C_1v80.lib
             fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
set liberty [dict get $files $corner]
source [file join [file dirname [info script]] routed.tcl]

# Activity while converting
# The clock toggles at the constraint's 1 MHz. rst_n and pd hold still, and
# cmp is taken as one random decision per cycle, so it changes in half of
# them. OpenSTA propagates these through the cells to every other net.
set_power_activity -input_ports {rst_n} -activity 0.0 -duty 1.0
set_power_activity -input_ports {pd}    -activity 0.0 -duty 0.0
set_power_activity -input_ports {cmp}   -activity 0.5 -duty 0.5

report_power -digits 4

# design_power lists internal, switching, leakage and total power first
set power [sta::design_power [sta::cmd_scene]]
puts [format "logic_power_%s_uw = %.4f" $corner [expr {[lindex $power 3] * 1e6}]]
