driver_settle: plate driver settling at the decisions and conversion charge
* ------------------------------------------------------------------------------
* driver_settle.sp    plate driver settling from a far-rail sample
* ------------------------------------------------------------------------------

* keep = 0 samples vin = 0 V and clears every trial bit (code 0), keep = 1
* samples vin = 1.2 V and keeps every trial bit (code 255)
.param keep = 0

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

Vin   vins  0 {keep*1.2}
Rin   vins  vin  10k

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* power-down until 1 us, sampling 1 to 3 us (tsw opens at 2.5 us), trial of bit
* 7 - n at 3 + n us, sampling again from 11 us
Vsmp  smp_a  0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 11u 0 11.001u {vdd})
Vtsw  tsw_a  0 PWL(0 {vdd} 2.5u {vdd} 2.501u 0 11u 0 11.001u {vdd})
Vpark park_a 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Ven   en_a   0 PWL(0 0 3u 0 3.001u {vdd} 11u {vdd} 11.001u 0)
Vd7   d7_a   0 PWL(0 0  3u 0  3.001u {vdd}  4u {vdd}  4.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd6   d6_a   0 PWL(0 0  4u 0  4.001u {vdd}  5u {vdd}  5.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd5   d5_a   0 PWL(0 0  5u 0  5.001u {vdd}  6u {vdd}  6.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd4   d4_a   0 PWL(0 0  6u 0  6.001u {vdd}  7u {vdd}  7.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd3   d3_a   0 PWL(0 0  7u 0  7.001u {vdd}  8u {vdd}  8.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd2   d2_a   0 PWL(0 0  8u 0  8.001u {vdd}  9u {vdd}  9.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd1   d1_a   0 PWL(0 0  9u 0  9.001u {vdd} 10u {vdd} 10.001u {keep*vdd} 11u {keep*vdd} 11.001u 0)
Vd0   d0_a   0 PWL(0 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0)

XBsmp  smp_a  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
XBtsw  tsw_a  0 0 vddd vddd tsw  sky130_fd_sc_hd__buf_2
XBpark park_a 0 0 vddd vddd park sky130_fd_sc_hd__buf_2
XBen   en_a   0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
XBd7   d7_a   0 0 vddd vddd d7   sky130_fd_sc_hd__buf_2
XBd6   d6_a   0 0 vddd vddd d6   sky130_fd_sc_hd__buf_2
XBd5   d5_a   0 0 vddd vddd d5   sky130_fd_sc_hd__buf_2
XBd4   d4_a   0 0 vddd vddd d4   sky130_fd_sc_hd__buf_2
XBd3   d3_a   0 0 vddd vddd d3   sky130_fd_sc_hd__buf_2
XBd2   d2_a   0 0 vddd vddd d2   sky130_fd_sc_hd__buf_2
XBd1   d1_a   0 0 vddd vddd d1   sky130_fd_sc_hd__buf_2
XBd0   d0_a   0 0 vddd vddd d0   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XDRV bt b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 en park smp vref vddr 0 sar_drivers

XSW vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda 0 sar_input_switch
XTS top vcm tsw vdda 0 sar_top_switch

XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

.include array_probe.spice

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(top) v(vdda) v(vrefs) v(bt) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) i(vdda) i(vdrv) i(vddd) i(vref)
+ v(ptop) i(vpb7) i(vpb6) i(vpb5) i(vpb4) i(vpb3) i(vpb2) i(vpb1) i(vpb0) i(vpbt) i(vpvss)

let keeps   = vector(2)
let keeps[1] = 1
let errors  = vector(6)
let refs    = vector(2)
let gates   = vector(2)
let buffers = vector(2)
let peaks   = vector(2)
let lsb = 1.2/256

let k = 0
repeat 2
  let kept = keeps[k]
  alterparam keep = $&kept
  reset
  tran 0.5n 11.5u

  meas tran supply find v(vdda)  at=1u
  meas tran level  find v(vrefs) at=3u

  * bit weights b7 to b0 and bt, and the whole top-plate capacitance
  meas tran pstep find v(ptop) at=0.5u
  if abs(pstep - 1) > 0.01
    echo "driver_settle: probe step of $&pstep V, not 1 V"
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

  * top-plate error 390 ns after the trials of bits 7, 6 and 5
  * The comparator decides on the falling edge, which a 40 % duty cycle
  * brings 400 ns after the trial edge, less about 10 ns of logic delay.
  let m = 0
  repeat 3
    let tdecide = 3.39u + m*1u
    let sum = 0
    let j = 0
    foreach plate b7 b6 b5 b4 b3 b2 b1 b0 bt
      meas tran vp find v($plate) at=$&tdecide
      let target = 0
      if j = m
        let target = level
      end
      if j < m
        let target = level*kept
      end
      let sum = sum + weights[j]*(vp - target)
      let j = j + 1
    end
    let errors[2*m + k] = sum/ctop/lsb
    let m = m + 1
  end

  * peak current from vref at the bit-7 trial, which sizes the straps
  meas tran peak min i(vref) from=3u to=3.4u
  let peaks[k] = -peak*1e3

  * one conversion, 1 us to 11 us
  meas tran qref  integ i(vref) from=1u to=11u
  meas tran qsw   integ i(vdda) from=1u to=11u
  meas tran qdrv  integ i(vdrv) from=1u to=11u
  meas tran qbuf  integ i(vddd) from=1u to=11u
  let refs[k]    = -qref*1e12
  let gates[k]   = -(qsw + qdrv)*supply*1e12
  let buffers[k] = -qbuf*supply*1e12

  let k = k + 1
end

let err_b7_lsb = vecmax(abs(errors[0,1]))
let err_b6_lsb = vecmax(abs(errors[2,3]))
let err_b5_lsb = vecmax(abs(errors[4,5]))
let ref_pc     = vecmax(refs)
let gate_pj    = vecmax(gates)
let buffer_pj  = vecmax(buffers)
let c_b7_ff    = weights[0]*1e15
let c_top_ff   = ctop*1e15
let ref_peak_ma = vecmax(abs(peaks))
echo "err_b7_lsb = $&err_b7_lsb"
echo "err_b6_lsb = $&err_b6_lsb"
echo "err_b5_lsb = $&err_b5_lsb"
echo "ref_pc = $&ref_pc"
echo "gate_pj = $&gate_pj"
echo "buffer_pj = $&buffer_pj"
echo "c_b7_ff = $&c_b7_ff"
echo "c_top_ff = $&c_top_ff"
echo "ref_peak_ma = $&ref_peak_ma"
.endc

.end
