shearcap comparator offset bench
* ------------------------------------------------------------------------------
* offset.sp    comparator offset, hold and energy by bisection
* ------------------------------------------------------------------------------

* Mismatch comes from the row's samples, each of which runs on the kit's
* statistical models. A run without samples (--samples 0) is at nominal matching.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vdd}
VCM   vcmsrc 0      0.6
RCM   vcmsrc inn    1k

* 10 MOhm lets inp float like the top plate, so kickback stays on it
VINP  inpsrc 0      0.6
RINP  inpsrc inp    10Meg

* ------------------------------------------------------------------------------
* Array on the comparator input
* ------------------------------------------------------------------------------

XARRAY inp bt b0 b1 b2 b3 b4 b5 b6 b7 0 sar_array

* The bottom plates sit at ground through about a driver's on-resistance. VPUSH
* stays at zero for the bisection, and moves the top plate against the sign of
* the coming decision only to set cmp before the decision time is measured.
VBOT  botsrc 0      0
VPUSH botpush botsrc pulse(0 0 1.4u 1n 1n 0.2u 10u)
RBT   botpush bt    2k
RB0   botpush b0    2k
RB1   botpush b1    2k
RB2   botpush b2    2k
RB3   botpush b3    2k
RB4   botpush b4    2k
RB5   botpush b5    2k
RB6   botpush b6    2k
RB7   botpush b7    2k

* ------------------------------------------------------------------------------
* Clock and controls through kit buffers
* ------------------------------------------------------------------------------

* Clock starts high so that the operating point is taken in reset
VCLK  clksrc 0      pulse({vdd} 0 0.5u 1n 1n 0.499u 1u)
XBCK  clksrc 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_2
VCEN  censrc 0      {vdd}
XBCE  censrc 0 0 vddd vddd cen  sky130_fd_sc_hd__buf_1
VPD   pdsrc  0      0
XBPD  pdsrc  0 0 vddd vddd pd   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XPD   clk cen pd clkc vddc cmp vdda 0 sar_powerdown
VMEAS vddc   vddcmp 0
XDUT  inp inn clkc cmp vddcmp 0 sar_comparator
XBO   cmp    0 0 vddd vddd cmpbuf sky130_fd_sc_hd__buf_1
CFLOP cmpbuf 0      2f

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(clkc) v(cmp) v(vdda) v(xdut.outp) v(xdut.outn) i(vmeas) i(vdda)

* Window of 128 mV each side and 12 steps give a 62.5 uV result. The enable
* register starts in either state, so the decision at 0.5 us may be skipped,
* and only the decision at 1.5 us and the reset after it are measured.
let low    = -0.128
let high   = 0.128
let step   = 0
let steps  = 12
let hold   = 0
let energy = 0
let gate   = 0

dowhile step < steps
  let middle = (low + high) / 2
  alter vinp dc = 0.6 + middle
  tran 0.5n 2.5u

  let half = v(vdda)[0] / 2
  meas tran level  find v(cmp) at=1.99u
  meas tran top    max  v(cmp) from=1.99u to=2.5u
  meas tran bottom min  v(cmp) from=1.99u to=2.5u
  meas tran charge integ i(vmeas) from=1.45u to=2.45u
  meas tran total  integ i(vdda)  from=1.45u to=2.45u

  let excursion = (top - bottom + abs(top + bottom - 2 * level)) / 2
  if excursion > hold
    let hold = excursion
  end
  let energy = energy + charge * v(vdda)[0] / steps
  let gate   = gate - (total + charge) * v(vdda)[0] / steps

  if level > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

let offset = (low + high) / 2

* ------------------------------------------------------------------------------
* Latch delay at 1.2 mV overdrive
* ------------------------------------------------------------------------------

let delay = 0
foreach sign 1 -1
  alter vinp dc = 0.6 + offset + $sign * 1.2m
  tran 0.2n 2.5u

  let half   = v(vdda)[0] / 2
  let spread = abs(v(xdut.outp) - v(xdut.outn))
  meas tran fall   when v(clkc) = $&half fall=1 td=1.2u
  meas tran split  when spread = $&half rise=1 td=1.2u
  if split - fall > delay
    let delay = split - fall
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Decision time to cmp at 1 LSB overdrive
* ------------------------------------------------------------------------------

* The enable is set by the rising edge at 1 us, so the decision at 1.5 us always
* runs. A 15 mV push of the plates around it sets cmp to the other side, and the
* decision at 2.5 us is timed from the clkc fall to the crossing of cmp. At that
* decision the top plate sat 0.3 to 0.9 mV below the level that the offset
* implies (tt, 20 samples), which an overdrive of 1.2 mV did not always outweigh,
* so this one is 1 LSB.
let decision = 0
foreach sign 1 -1
  alter vinp dc = 0.6 + offset + $sign * 4.6875m
  let push = -15m * $sign
  alter @vpush[pulse] = [ 0 $&push 1.4u 1n 1n 0.2u 10u ]
  tran 0.2n 3u

  let half = v(vdda)[0] / 2
  meas tran before find v(cmp) at=2.45u
  if $sign * (before - half) > 0
    echo "offset: cmp was not set to the other side before the timed decision"
    quit 1
  end
  meas tran fall when v(clkc) = $&half fall=1 td=2.2u
  meas tran tcmp when v(cmp) = $&half cross=1 td=2.45u
  if tcmp - fall > decision
    let decision = tcmp - fall
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let offset_mv   = offset * 1e3
let cmp_hold_mv = hold * 1e3
let energy_fj   = energy * 1e15
let clock_fj    = gate * 1e15
let delay_ns    = delay * 1e9
let decision_ns = decision * 1e9
print offset_mv cmp_hold_mv energy_fj clock_fj delay_ns decision_ns
.endc

.end
