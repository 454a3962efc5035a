top-plate leakage while converting
* ------------------------------------------------------------------------------
* leakage.sp    top-plate leakage while converting
* ------------------------------------------------------------------------------

* The top plate is held by a probe source at 0.5, 0.6 and 0.7 V in turn, and
* its current is averaged over the second microsecond of a transient from the
* operating point. Each level starts from its own operating point, because after
* a ramp of the probe the capacitive currents of the plates settle too slowly
* (several pA after 2 us at tt). The comparator sits in reset, so that its
* kickback, which the comparator deck gives, is not counted as leakage.

.include @HEADER@
.include @NETLIST@
@LIBRARY@

* The default gmin of 1e-12 S across every junction alone gives about 0.6 pA
* per junction at 0.6 V, so it is lowered by four decades. The operating
* point of the extracted blocks does not converge at that gmin alone, so every
* node gets a 1 POhm shunt, which adds about 1 fA at the top plate.
.options abstol=1e-16 gmin=1e-16 rshunt=1e15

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

* probe on the top plate
Vtop  top   0 0.6

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* converting: smp and tsw low, drivers enabled with bit 7 set
Vlow  low_a  0 0
Vhigh high_a 0 {vdd}

XBsmp  low_a  0 0 vddd vddd smp  sky130_fd_sc_hd__buf_2
XBtsw  low_a  0 0 vddd vddd tsw  sky130_fd_sc_hd__buf_2
XBpark low_a  0 0 vddd vddd park sky130_fd_sc_hd__buf_2
XBen   high_a 0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
XBd7   high_a 0 0 vddd vddd d7   sky130_fd_sc_hd__buf_2
XBlow  low_a  0 0 vddd vddd dlow sky130_fd_sc_hd__buf_2
XBclk  high_a 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_2
XBcen  high_a 0 0 vddd vddd cen  sky130_fd_sc_hd__buf_1
XBpd   low_a  0 0 vddd vddd pd   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Blocks on the top plate
* ------------------------------------------------------------------------------

XSW vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda 0 sar_input_switch
XTS top vcm tsw vdda 0 sar_top_switch

XDRV bt b0 b1 b2 b3 b4 b5 b6 b7 dlow dlow dlow dlow dlow dlow dlow d7 en park smp vref vddr 0 sar_drivers

XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

XPD  clk cen pd clkc vddc cmp vdda 0 sar_powerdown
XCMP top vcm clkc cmp vddc 0 sar_comparator
XBO  cmp 0 0 vddd vddd cmpbuf sky130_fd_sc_hd__buf_1
CFL  cmpbuf 0 2f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vtop) v(top) v(clkc) v(vdda)

let levels    = vector(3)
let levels[0] = 0.5
let levels[1] = 0.6
let levels[2] = 0.7
let currents  = vector(3)
let k = 0
repeat 3
  let level = levels[k]
  alter vtop dc = $&level
  tran 10n 2u 0 50n
  meas tran supply find v(vdda) at=1u
  meas tran reset  min  v(clkc) from=0.5u to=2u
  if reset < 0.9 * supply
    echo "leakage: comparator left reset"
    quit 1
  end

  * i(vtop) is the current that the blocks push into the top plate
  meas tran current avg i(vtop) from=1u to=2u
  let currents[k] = current
  destroy all
  let k = k + 1
end

let leakage_low_a  = currents[0]
let leakage_a      = currents[1]
let leakage_high_a = currents[2]
print leakage_low_a leakage_a leakage_high_a
.endc

.end
