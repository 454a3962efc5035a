drivers: bottom-plate drivers switching the array's plates
* ------------------------------------------------------------------------------
* drivers.sp    bit-7 plate settling and peak current
* ------------------------------------------------------------------------------

* Errors of tens of uV are read here, so reltol is tightened from its default
* of 1e-3 (1 mV on a 1 V node).
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

Vdrv  vddr  0 {vdd}
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vdd}

Vref  vrefs 0 {vref}
Rref  vrefs vref 10

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* parked until 0.2 us, sampling to 1 us, bit 7 set at 1.01 us and cleared at
* 2.01 us
Vpark park_a 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
Vsmp  smp_a  0 PWL(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.001u 0)
Ven   en_a   0 PWL(0 0 1.01u 0 1.011u {vdd})
Vd7   d7_a   0 PWL(0 0 1.01u 0 1.011u {vdd} 2.01u {vdd} 2.011u 0)
Vlow  low_a  0 0

XBpark park_a 0 0 vddd vddd park sky130_fd_sc_hd__buf_2
XBsmp  smp_a  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
XBen   en_a   0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
XBd7   d7_a   0 0 vddd vddd d7   sky130_fd_sc_hd__buf_2
XBlow  low_a  0 0 vddd vddd dlow sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XDRV bt b0 b1 b2 b3 b4 b5 b6 b7d dlow dlow dlow dlow dlow dlow dlow d7 en park smp vref vddr 0 sar_drivers

* the array with its top plate held at vcm by the closed top-plate switch
Vtsw  tsw_a 0 {vdd}
XBtsw tsw_a 0 0 vddd vddd tsw sky130_fd_sc_hd__buf_2
Vcm   vcms  0 0.6
Rcm   vcms  vcm 1k
XTS   top vcm tsw vdda 0 sar_top_switch

* b7's current is sensed between the driver and the array
Vb7   b7d b7 0
XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(b7) v(vrefs) i(vb7)
tran 0.2n 2.6u

let lsb = 1.2/256
meas tran level find v(vrefs) at=1.51u
meas tran vhigh find v(b7) at=1.51u
meas tran vlow  find v(b7) at=2.51u
let err_rise = abs(vhigh - level)/lsb
let err_fall = abs(vlow)/lsb
let err_b7_lsb = max(err_rise, err_fall)
meas tran irise max i(vb7) from=1.01u to=1.51u
meas tran ifall min i(vb7) from=2.01u to=2.51u
let ipk_rise_ma = irise*1000
let ipk_fall_ma = -ifall*1000
echo "err_rise_lsb = $&err_rise"
echo "err_fall_lsb = $&err_fall"
echo "err_b7_lsb = $&err_b7_lsb"
echo "ipk_rise_ma = $&ipk_rise_ma"
echo "ipk_fall_ma = $&ipk_fall_ma"
.endc

.end
