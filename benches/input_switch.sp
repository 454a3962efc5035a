input_switch: bottom-plate input gates sampling the far rail onto the array
* ------------------------------------------------------------------------------
* input_switch.sp    input gate settling from parked plates
* ------------------------------------------------------------------------------

* Errors of tens of uV are read here, so reltol is tightened from its default
* of 1e-3 (1 mV on a 1 V node).
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vdd}

Vin   vins  0 1.14
Rin   vins  vin  10k

* smp rises at 100 ns and the sample is taken 1.5 us later
Vsmp  smp_a 0 PWL(0 0 100n 0 101n {vdd})
XBsmp smp_a 0 0 vddd vddd smp sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XSW vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda 0 sar_input_switch

* the array with its top plate held at vcm by the closed top-plate switch
Vtsw  tsw_a 0 {vdd}
XBtsw tsw_a 0 0 vddd vddd tsw sky130_fd_sc_hd__buf_2
Vcm   vcms  0 0.6
Rcm   vcms  vcm 1k
XTS   top vcm tsw vdda 0 sar_top_switch
XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

.ic v(bt)=0 v(b0)=0 v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0 v(b5)=0 v(b6)=0 v(b7)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vins) v(bt) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
tran 0.5n 1.7u

let lsb = 1.2/256
meas tran level find v(vins) at=1.6u
let near = level - 0.05*lsb
let worst = 0
let slowest = 0
foreach plate bt b0 b1 b2 b3 b4 b5 b6 b7
  meas tran vp find v($plate) at=1.6u
  let error = abs(vp - level)/lsb
  if error > worst
    let worst = error
  end

  * time from the smp edge to within 0.05 LSB
  meas tran tp when v($plate)=$&near rise=1
  if tp > slowest
    let slowest = tp
  end
end
let settle_ns = (slowest - 100n)*1e9
echo "err_lsb = $&worst"
echo "settle_ns = $&settle_ns"
.endc

.end
