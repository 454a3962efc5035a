switch_settle: input switch sampling error, injection, droop and vin current
* ------------------------------------------------------------------------------
* switch_settle.sp    input switch settling from the far rail
* ------------------------------------------------------------------------------

.param vsample = 0.9

* Errors of tens of uV are read here, so reltol is tightened from its default
* of 1e-3 (1 mV on a 1 V node).
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vdrv  vddr  0 {vdd}
Vddd  vddd  0 {vdd}

Vref  vrefs 0 {vref}
Rref  vrefs vref 10

Vcm   vcms  0 0.6
Rcm   vcms  vcm  1k

* vin holds the sampled level, then rises to 1.2 V for the power-down current
Vin   vins  0 PWL(0 {vsample} 11.5u {vsample} 11.6u 1.2)
Rin   vins  vin  10k

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* power-down until 1 us, sampling 1 to 3 us (tsw opens at 2.5 us), bit-7 trial
* with every switch open from 3 us, power-down again from 11.5 us
Vsmp  smp_a  0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Vtsw  tsw_a  0 PWL(0 {vdd} 2.5u {vdd} 2.501u 0 11.5u 0 11.501u {vdd})
Vpark park_a 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 11.5u 0 11.501u {vdd})
Ven   en_a   0 PWL(0 0 3u 0 3.001u {vdd} 11.5u {vdd} 11.501u 0)
Vd7   d7_a   0 PWL(0 0 3u 0 3.001u {vdd} 11.5u {vdd} 11.501u 0)
Vlow  low_a  0 0

XBsmp  smp_a  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
XBtsw  tsw_a  0 0 vddd vddd tsw  sky130_fd_sc_hd__buf_2
XBpark park_a 0 0 vddd vddd park sky130_fd_sc_hd__buf_2
XBen   en_a   0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
XBd7   d7_a   0 0 vddd vddd d7   sky130_fd_sc_hd__buf_2
XBlow  low_a  0 0 vddd vddd dlow sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XSW vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda 0 sar_input_switch
XTS top vcm tsw vdda 0 sar_top_switch

XDRV bt b0 b1 b2 b3 b4 b5 b6 b7 dlow dlow dlow dlow dlow dlow dlow d7 en park smp vref vddr 0 sar_drivers

XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

.include array_probe.spice

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(top) v(tsw) v(vdda) v(bt) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) i(vin) i(vdda) i(vdrv) i(vref) i(vcm)
+ v(ptop) i(vpb7) i(vpb6) i(vpb5) i(vpb4) i(vpb3) i(vpb2) i(vpb1) i(vpb0) i(vpbt) i(vpvss)

let levels  = vector(3)
let levels[0] = 0.90
let levels[1] = 1.00
let levels[2] = 1.14
let errors  = vector(3)
let injects = vector(3)
let droops  = vector(3)
let loads   = vector(3)
let lsb = 1.2/256

let k = 0
repeat 3
  let level = levels[k]
  alterparam vsample = $&level
  reset
  tran 0.5n 16u

  * bit weights b7 to b0 and bt, and the whole top-plate capacitance
  meas tran pstep find v(ptop) at=0.5u
  if abs(pstep - 1) > 0.01
    echo "switch_settle: probe step of $&pstep V, not 1 V"
    quit 1
  end
  let weights = vector(9)
  let ctop = 0
  let j = 0
  foreach source vpb7 vpb6 vpb5 vpb4 vpb3 vpb2 vpb1 vpb0 vpbt vpvss
    meas tran charge integ i($source) from=10n to=0.5u
    if j < 9
      let weights[j] = charge/pstep
    end
    let ctop = ctop + charge/pstep
    let j = j + 1
  end

  * sampled charge just ahead of the tsw edge and 300 ns after it
  meas tran supply find v(vdda) at=1u
  let half = supply/2
  meas tran tedge when v(tsw)=$&half fall=1
  let tbefore = tedge - 2n
  let tafter  = tedge + 300n
  meas tran vtb find v(top) at=$&tbefore
  meas tran vta find v(top) at=$&tafter
  let qb = ctop*(vtb - 0.6)
  let qa = ctop*(vta - 0.6)
  let j = 0
  foreach plate b7 b6 b5 b4 b3 b2 b1 b0 bt
    meas tran vpb find v($plate) at=$&tbefore
    meas tran vpa find v($plate) at=$&tafter
    let qb = qb - weights[j]*(vpb - level)
    let qa = qa - weights[j]*(vpa - level)
    let j = j + 1
  end
  let errors[k]  = qb/ctop/lsb
  let injects[k] = (qa - qb)/ctop*1000

  * load on vin, charge from the parked plates to the sampled level
  meas tran qin integ i(vin) from=1u to=$&tbefore
  let loads[k] = -qin/level

  * top-plate drift over 8 us with the plates held by the drivers
  meas tran vd0 find v(top) at=3.2u
  meas tran vd1 find v(top) at=11.2u
  let droops[k] = (vd0 - vd1)*1000

  * power-down currents with vin at 1.2 V
  meas tran iin  avg i(vin)  from=14u to=16u
  meas tran isw  avg i(vdda) from=14u to=16u
  meas tran idrv avg i(vdrv) from=14u to=16u
  meas tran iref avg i(vref) from=14u to=16u
  meas tran icm  avg i(vcm)  from=14u to=16u
  let vin_na = -iin*1e9
  let pd_na  = -(isw + idrv + iref + icm)*1e9

  let k = k + 1
end

let err_v090_lsb = abs(errors[0])
let err_v100_lsb = abs(errors[1])
let err_v114_lsb = abs(errors[2])
let inject_mv = vecmax(abs(injects))
let droop_mv  = vecmax(abs(droops))
let vin_load_pf = vecmax(loads)*1e12
echo "err_v090_lsb = $&err_v090_lsb"
echo "err_v100_lsb = $&err_v100_lsb"
echo "err_v114_lsb = $&err_v114_lsb"
echo "inject_mv = $&inject_mv"
echo "droop_mv = $&droop_mv"
echo "vin_load_pf = $&vin_load_pf"
echo "vin_na = $&vin_na"
echo "pd_na = $&pd_na"
.endc

.end
