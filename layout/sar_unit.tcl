# ------------------------------------------------------------------------------
# sar_unit.tcl    Magic DRC and C-only extraction of sar_unit
# ------------------------------------------------------------------------------

# Run from the build folder that holds sar_unit.gds.

drc off
gds read sar_unit.gds
load sar_unit
select top cell
expand

# design rules
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
set errors 0
set report [open sar_unit_drc.txt w]
foreach {rule boxes} [drc listall why] {
    puts $report "[llength $boxes]  $rule"
    incr errors [llength $boxes]
}
puts $report "errors = $errors"
close $report

# capacitance only
extract style ngspice()
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o sar_unit_extracted.spice

quit -noprompt
