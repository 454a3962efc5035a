shearcap top-plate switch leakage on the drawn block
* ------------------------------------------------------------------------------
* top_switch.sp    leakage out of the top terminal, switch open
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

VDDA  vdda   0      {vdd}
VCM   vcm    0      0.6
VTSW  tsw    0      0

* One switch at each end of the top plate's range in a conversion
VLOW  low    0      0.1
VHIGH high   0      1.1

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

XLOW  low  vcm tsw vdda 0 sar_top_switch
XHIGH high vcm tsw vdda 0 sar_top_switch

* The default gmin of 1 pS alone would put 1.1 pA on the high switch
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Leakage
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vlow) i(vhigh)

* The current into each source is the current out of the top terminal
tran 1n 2u
meas tran at_low  avg i(vlow)  from=1.5u to=2u
meas tran at_high avg i(vhigh) from=1.5u to=2u

let leak_pa = max(abs(at_low), abs(at_high)) * 1e12
print leak_pa
.endc

.end
