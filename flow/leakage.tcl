# ------------------------------------------------------------------------------
# leakage.tcl    routed logic leakage from the hot fast Liberty
# ------------------------------------------------------------------------------

set results $::env(SHEARCAP_RESULTS)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_verilog $results/6_final.v
link_design sar_logic
read_sdc $::env(SHEARCAP_ROOT)/flow/constraint.sdc

# design_power lists internal, switching, leakage and total power first
set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
puts [format "leakage_na = %.1f" [expr {$leakage / 1.95 * 1e9}]]
