# ------------------------------------------------------------------------------
# leakage.tcl    routed logic leakage from the hot fast Liberty
# ------------------------------------------------------------------------------

set liberty sky130_fd_sc_hd__ff_100C_1v95.lib
source [file join [file dirname [info script]] routed.tcl]

# design_power lists internal, switching, leakage and total power first
set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
puts [format "leakage_na = %.1f" [expr {$leakage / 1.95 * 1e9}]]
