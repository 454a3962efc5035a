* ------------------------------------------------------------------------------
* array_probe.spice    second array that gives the bit weights
* ------------------------------------------------------------------------------

* The top plate of this copy steps by 1 V at 20 ns while every other terminal is
* held at ground, so the charge into each terminal is its capacitance to the top
* plate. The copy is the same cell as XARRAY, schematic or extracted.

XPROBE ptop pbt pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pvss sar_array

VPTOP  ptops  0     pwl(0 0 20n 0 21n 1)
RPTOP  ptops  ptop  100

VPB7   npb7   0     0
RPB7   npb7   pb7   10
VPB6   npb6   0     0
RPB6   npb6   pb6   10
VPB5   npb5   0     0
RPB5   npb5   pb5   10
VPB4   npb4   0     0
RPB4   npb4   pb4   10
VPB3   npb3   0     0
RPB3   npb3   pb3   10
VPB2   npb2   0     0
RPB2   npb2   pb2   10
VPB1   npb1   0     0
RPB1   npb1   pb1   10
VPB0   npb0   0     0
RPB0   npb0   pb0   10
VPBT   npbt   0     0
RPBT   npbt   pbt   10
VPVSS  npvss  0     0
RPVSS  npvss  pvss  10
