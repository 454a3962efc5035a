# ------------------------------------------------------------------------------
# sar_array_lvs.tcl    Magic netlist of sar_array with sar_unit abstract
# ------------------------------------------------------------------------------

# Run from the folder that holds sar_array.gds.

drc off
gds read sar_array.gds

# Labels become ports only with the box on the cell.
foreach cell {sar_unit sar_array} {
    load $cell
    select top cell
    port makeall
}

# An abstract unit is written as an empty subcircuit with its ports.
load sar_unit
property LEFview TRUE
load sar_array

# connectivity only
extract style ngspice()
extract do local
extract no all
extract all
ext2spice hierarchy on
ext2spice blackbox on
ext2spice subcircuit top on
ext2spice cthresh infinite
ext2spice format ngspice
ext2spice -o sar_array_layout.spice

quit -noprompt
