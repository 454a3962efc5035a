sampling injection and bit-7 settling
* ------------------------------------------------------------------------------
* sample.sp    sampling injection and bit-7 settling
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@LIBRARY@

* The charge balance reads a few hundred uV on a 1 V swing, and it moved by
* about 0.1 mV from reltol 1e-4 to 1e-5 and by 15 uV more at 1e-6 (tt).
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

Vin   vins  0 0.6
Rin   vins  vin  10k

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* sampling from the operating point, tsw opens at 0.2 us, smp opens and the
* bit-7 trial starts at 0.7 us, bit 7 is cleared at 1.7 us and set again from
* ground at 2.7 us for the settling figure
Vsmp  smp_a  0 PWL(0 {vdd} 0.7u {vdd} 0.701u 0)
Vtsw  tsw_a  0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
Ven   en_a   0 PWL(0 0 0.7u 0 0.701u {vdd})
Vd7   d7_a   0 PWL(0 0 0.7u 0 0.701u {vdd} 1.7u {vdd} 1.701u 0 2.7u 0 2.701u {vdd})
Vlow  low_a  0 0

XBsmp  smp_a  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
XBtsw  tsw_a  0 0 vddd vddd tsw  sky130_fd_sc_hd__buf_2
XBpark low_a  0 0 vddd vddd park sky130_fd_sc_hd__buf_2
XBen   en_a   0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
XBd7   d7_a   0 0 vddd vddd d7   sky130_fd_sc_hd__buf_2
XBlow  low_a  0 0 vddd vddd dlow sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

* The comparator is left off the top plate, because its nonlinear input charge
* would enter the charge balance. The comparator deck gives its capacitance.
XSW vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda 0 sar_input_switch
XTS top vcm tsw vdda 0 sar_top_switch

XDRV bt b0 b1 b2 b3 b4 b5 b6 b7 dlow dlow dlow dlow dlow dlow dlow d7 en park smp vref vddr 0 sar_drivers

XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

* ------------------------------------------------------------------------------
* Second array for the bit weights
* ------------------------------------------------------------------------------

* Its top plate steps by 1 V at 20 ns with every other terminal at ground, so
* the charge into each terminal is its capacitance to the top plate.
XPROBE ptop pbt pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pvss sar_array

VPTOP  ptops 0    pwl(0 0 20n 0 21n 1)
RPTOP  ptops ptop 100

VPB7   npb7  0    0
RPB7   npb7  pb7  10
VPB6   npb6  0    0
RPB6   npb6  pb6  10
VPB5   npb5  0    0
RPB5   npb5  pb5  10
VPB4   npb4  0    0
RPB4   npb4  pb4  10
VPB3   npb3  0    0
RPB3   npb3  pb3  10
VPB2   npb2  0    0
RPB2   npb2  pb2  10
VPB1   npb1  0    0
RPB1   npb1  pb1  10
VPB0   npb0  0    0
RPB0   npb0  pb0  10
VPBT   npbt  0    0
RPBT   npbt  pbt  10
VPVSS  npvss 0    0
RPVSS  npvss pvss 10

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(top) v(tsw) v(smp) v(vdda) v(vrefs) v(bt) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
+ v(ptop) i(vpb7) i(vpb6) i(vpb5) i(vpb4) i(vpb3) i(vpb2) i(vpb1) i(vpb0) i(vpbt) i(vpvss)

let levels    = vector(3)
let levels[0] = 0.06
let levels[1] = 0.6
let levels[2] = 1.14
let injects   = vector(3)
let residues  = vector(3)

let k = 0
repeat 3
  let level = levels[k]
  alter vin dc = $&level
  tran 1n 3.3u 0 5n

  * bit weights b7 to b0 and bt, and the whole top-plate capacitance
  meas tran pstep find v(ptop) at=0.15u
  if abs(pstep - 1) > 0.01
    echo "sample: probe step of $&pstep V, not 1 V"
    quit 1
  end
  let weights = vector(9)
  let ctop = 0
  let j = 0
  foreach source vpb7 vpb6 vpb5 vpb4 vpb3 vpb2 vpb1 vpb0 vpbt vpvss
    meas tran charge integ i($source) from=10n to=0.15u
    if j < 9
      let weights[j] = charge / pstep
    end
    let ctop = ctop + charge / pstep
    let j = j + 1
  end

  * top-plate charge just ahead of the tsw edge and 400 ns after it
  *
  * The second reading is taken before smp opens, while the top plate still
  * sits near its first level. Read at the bit-7 trial level instead, the
  * capacitance of the switch on the top plate, which ctop leaves out, carried
  * its share of the swing into the balance and gave a false slope in vin of
  * about 0.35 mV over the range (tt), which the convert bench does not show.
  let half = v(vdda)[0] / 2
  meas tran tedge when v(tsw) = $&half fall=1
  meas tran sedge when v(smp) = $&half fall=1
  let tbefore = tedge - 2n
  let tafter  = tedge + 0.4u
  if sedge < tafter + 50n
    echo "sample: smp opened before the injection was read"
    quit 1
  end
  meas tran vtb find v(top) at=$&tbefore
  meas tran vta find v(top) at=$&tafter
  let qb = ctop * vtb
  let qa = ctop * vta
  let j = 0
  foreach plate b7 b6 b5 b4 b3 b2 b1 b0 bt
    meas tran vpb find v($plate) at=$&tbefore
    meas tran vpa find v($plate) at=$&tafter
    let qb = qb - weights[j] * vpb
    let qa = qa - weights[j] * vpa
    let j = j + 1
  end
  let injects[k] = (qa - qb) / ctop

  * residue of the bit-7 step from ground, 500 ns after d7 rises at 2.7 us,
  * as a share of that step, positive while the top plate is short of it
  meas tran level7 find v(vrefs) at=3.2u
  meas tran ground7 find v(b7) at=2.69u
  if abs(ground7) > 1m
    echo "sample: b7 not at ground before the settling step"
    quit 1
  end
  let sum = 0
  let j = 0
  foreach plate b7 b6 b5 b4 b3 b2 b1 b0 bt
    meas tran vp find v($plate) at=3.2u
    let target = 0
    if j = 0
      let target = level7
    end
    let sum = sum + weights[j] * (vp - target)
    let j = j + 1
  end
  let residues[k] = -sum / (weights[0] * level7)

  destroy all
  let k = k + 1
end

let injection_low_v   = injects[0]
let injection_v       = injects[1]
let injection_high_v  = injects[2]
let settling_fraction = residues[1]
print injection_low_v injection_v injection_high_v settling_fraction
.endc

.end
