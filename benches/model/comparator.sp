comparator offset and kickback on the array
* ------------------------------------------------------------------------------
* comparator.sp    comparator offset and kickback on the array
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@LIBRARY@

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

VBOT  botsrc 0      0
RBT   botsrc bt     2k
RB0   botsrc b0     2k
RB1   botsrc b1     2k
RB2   botsrc b2     2k
RB3   botsrc b3     2k
RB4   botsrc b4     2k
RB5   botsrc b5     2k
RB6   botsrc b6     2k
RB7   botsrc b7     2k

* ------------------------------------------------------------------------------
* Clock and controls through kit buffers
* ------------------------------------------------------------------------------

* The clock starts high so that the operating point is taken in reset. cen rises
* at 0.3 us and the enable register takes it at the rising edge of 0.6 us, so the
* first decision is always the one at 1.1 us and nothing touches inp before it.
VCLK  clksrc 0      pulse({vdd} 0 0.1u 1n 1n 0.499u 1u)
XBCK  clksrc 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_2
VCEN  censrc 0      pwl(0 0 0.3u 0 0.301u {vdd})
XBCE  censrc 0 0 vddd vddd cen  sky130_fd_sc_hd__buf_1
VPD   pdsrc  0      0
XBPD  pdsrc  0 0 vddd vddd pd   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

XPD   clk cen pd clkc vddc cmp vdda 0 sar_powerdown
XDUT  inp inn clkc cmp vddc 0 sar_comparator
XBO   cmp    0 0 vddd vddd cmpbuf sky130_fd_sc_hd__buf_1
CFLOP cmpbuf 0      2f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(vdda)

* ------------------------------------------------------------------------------
* Offset by bisection
* ------------------------------------------------------------------------------

* The window spans the top plate's whole range of 0 to 1.2 V, so that a gross
* offset is still measured, and 14 steps give 73 uV on the source. The step
* limit of 5 ns moved the result by less than 50 uV against 1 ns (tt). The
* offset is read as the top plate against inn just before the decision, because
* inp sits 0.6 mV below its source there at ff_hot.
let low   = -0.6
let high  = 0.6
let steps = 14
let step  = 0
let upper = 0
let lower = 0
dowhile step < steps
  let middle = (low + high) / 2
  alter vinp dc = 0.6 + middle
  tran 1n 1.6u 0 5n
  let half = v(vdda)[0] / 2
  meas tran level find v(cmp) at=1.59u
  meas tran plate find v(inp) at=1.099u
  meas tran ref   find v(inn) at=1.099u
  if abs(0.6 + middle - plate) > 5m
    echo "comparator: inp more than 5 mV from its source before the decision"
    quit 1
  end
  if level > half
    let high  = middle
    let upper = plate - ref
  else
    let low   = middle
    let lower = plate - ref
  end
  destroy all
  let step = step + 1
end
if high - low > 0.1m
  echo "comparator: bisection did not close"
  quit 1
end
if abs(low + high) > 1.198
  echo "comparator: offset at the edge of the window"
  quit 1
end
let offset = (upper + lower) / 2

* ------------------------------------------------------------------------------
* Kickback of one decision and its reset
* ------------------------------------------------------------------------------

* The decisions are taken 1 LSB from the offset, because at ff_hot a 2 mV
* overdrive did not always land on its side once the bisection had closed.
* Through 10 MOhm about 5 % of the 10 mV that inp swings in evaluation leaks away
* and returns as a false kick of a few hundred uV, so inp floats through 1 GOhm
* here. What the clock edges and the input current leave on inp before the
* decision (a few mV at ff_hot) is taken out by a second run with the source
* moved by the first run's miss.
alter rinp = 1e9
let kicks = vector(2)
let k = 0
foreach sign 1 -1
  let target = offset + $sign * 4.6875m
  let source = 0.6 + target
  let pass = 0
  repeat 2
    alter vinp dc = source
    tran 1n 2.15u 0 5n
    let half = v(vdda)[0] / 2
    meas tran level  find v(cmp) at=1.59u
    meas tran first  find v(inp) at=1.099u
    meas tran second find v(inp) at=2.099u
    meas tran ref    find v(inn) at=1.099u
    let miss = first - ref - target
    let source = source - miss
    let pass = pass + 1
    if pass < 2
      destroy all
    end
  end
  if abs(miss) > 0.2m
    echo "comparator: inp missed its level before the kickback decision"
    quit 1
  end
  if $sign * (level - half) < 0
    echo "comparator: decision at 1 LSB overdrive went the wrong way"
    quit 1
  end
  let kicks[k] = second - first
  destroy all
  let k = k + 1
end

let comparator_offset_v = offset
let kickback_up_v       = kicks[0]
let kickback_down_v     = kicks[1]
print comparator_offset_v kickback_up_v kickback_down_v
.endc

.end
