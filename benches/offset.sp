shearcap comparator offset bench
* ------------------------------------------------------------------------------
* offset.sp    comparator offset, hold and energy by bisection
* ------------------------------------------------------------------------------

.param mc_mm_switch=1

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
CTOP  inp    0      0.77p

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
* Decision time at 1.2 mV overdrive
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
* Figures
* ------------------------------------------------------------------------------

let offset_mv   = offset * 1e3
let cmp_hold_mv = hold * 1e3
let energy_fj   = energy * 1e15
let clock_fj    = gate * 1e15
let delay_ns    = delay * 1e9
print offset_mv cmp_hold_mv energy_fj clock_fj delay_ns
.endc

.end
