shearcap comparator offset on the drawn block
* ------------------------------------------------------------------------------
* comparator.sp    comparator offset by bisection, block alone
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

VDDC  vddc   0      {vdd}
VCM   vcmsrc 0      0.6
RCM   vcmsrc inn    1k

* inp floats on the array like the top plate, so kickback stays on it
VINP  inpsrc 0      0.6
RINP  inpsrc inp    10Meg
CTOP  inp    0      1.09p $ the drawn array's 1085 fF to the bottom plates and 4.7 fF to vss

* Clock starts high so that the operating point is taken in reset
VCLK  clkc   0      pulse({vdd} 0 0.5u 0.2n 0.2n 0.4998u 1u)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT  inp inn clkc cmp vddc 0 sar_comparator
CCMP  cmp    0      2f

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(cmp) v(vddc)

* The decision at 0.5 us sets the output latch and leaves its kickback on inp.
* Only the decision at 1.5 us is judged. A window of 32 mV each side and 12
* steps give a 15.6 uV result.
let low   = -0.032
let high  = 0.032
let step  = 0
let steps = 12

dowhile step < steps
  let middle = (low + high) / 2
  alter vinp dc = 0.6 + middle
  tran 0.2n 2u

  let half = v(vddc)[0] / 2
  meas tran level find v(cmp) at=1.95u
  if level > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1e3
print offset_mv
.endc

.end
