shearcap array capacitance bench
* ------------------------------------------------------------------------------
* cts.sp    array capacitances from charge for a top-plate step
* ------------------------------------------------------------------------------

XARRAY top bt b0 b1 b2 b3 b4 b5 b6 b7 vss sar_array

* ------------------------------------------------------------------------------
* Top-plate step
* ------------------------------------------------------------------------------

VTOP  topsrc 0      pulse(0 {vref} 2n 1n 1n 1u 2u)
RTOP  topsrc top    100

* ------------------------------------------------------------------------------
* Bottom plates and vss held at ground
* ------------------------------------------------------------------------------

VBT   nbt    0      0
RBT   nbt    bt     10
VB0   nb0    0      0
RB0   nb0    b0     10
VB1   nb1    0      0
RB1   nb1    b1     10
VB2   nb2    0      0
RB2   nb2    b2     10
VB3   nb3    0      0
RB3   nb3    b3     10
VB4   nb4    0      0
RB4   nb4    b4     10
VB5   nb5    0      0
RB5   nb5    b5     10
VB6   nb6    0      0
RB6   nb6    b6     10
VB7   nb7    0      0
RB7   nb7    b7     10
VVSS  nvss   0      0
RVSS  nvss   vss    10

* ------------------------------------------------------------------------------
* Charge into each terminal
* ------------------------------------------------------------------------------

.control
set num_threads=1
save top vbt#branch vb0#branch vb1#branch vb2#branch vb3#branch vb4#branch vb5#branch vb6#branch vb7#branch vvss#branch
tran 5p 30n

* The plate sources take the charge that the step pushes through each
* capacitance, so C = Q / dV with a positive sign.
let last = length(top) - 1
let step = top[last] - top[0]
if step < 1
  echo "cts: top-plate step of $&step V is too small"
  quit 1
end

let q_bt = integ(vbt#branch)
let c_bt_ff = q_bt[last] / step * 1e15
let q_b0 = integ(vb0#branch)
let c_b0_ff = q_b0[last] / step * 1e15
let q_b1 = integ(vb1#branch)
let c_b1_ff = q_b1[last] / step * 1e15
let q_b2 = integ(vb2#branch)
let c_b2_ff = q_b2[last] / step * 1e15
let q_b3 = integ(vb3#branch)
let c_b3_ff = q_b3[last] / step * 1e15
let q_b4 = integ(vb4#branch)
let c_b4_ff = q_b4[last] / step * 1e15
let q_b5 = integ(vb5#branch)
let c_b5_ff = q_b5[last] / step * 1e15
let q_b6 = integ(vb6#branch)
let c_b6_ff = q_b6[last] / step * 1e15
let q_b7 = integ(vb7#branch)
let c_b7_ff = q_b7[last] / step * 1e15
let q_ts = integ(vvss#branch)
let c_ts_ff = q_ts[last] / step * 1e15

let c_array_ff = c_bt_ff + c_b0_ff + c_b1_ff + c_b2_ff + c_b3_ff + c_b4_ff + c_b5_ff + c_b6_ff + c_b7_ff
let ratio_pct  = 100 * c_ts_ff / c_array_ff

* The bt, b0 and b1 units sit beside the met4 spine and carry about 0.13 fF
* more than a unit inside a row, so the unit is the mean over all 256.
let unit_ff = c_array_ff / 256

* Ratio errors against the mean unit. The bit-7 step is b7 against all
* the other bits together, the error at the mid-scale transition.
let b7_step_lsb = (2 * c_b7_ff - c_array_ff) / unit_ff
let bit_errors = vector(9)
let bit_errors[0] = c_bt_ff / unit_ff - 1
let bit_errors[1] = c_b0_ff / unit_ff - 1
let bit_errors[2] = c_b1_ff / unit_ff - 2
let bit_errors[3] = c_b2_ff / unit_ff - 4
let bit_errors[4] = c_b3_ff / unit_ff - 8
let bit_errors[5] = c_b4_ff / unit_ff - 16
let bit_errors[6] = c_b5_ff / unit_ff - 32
let bit_errors[7] = c_b6_ff / unit_ff - 64
let bit_errors[8] = c_b7_ff / unit_ff - 128
let worst_bit_lsb = vecmax(abs(bit_errors))

echo "ratio_pct = $&ratio_pct"
echo "b7_step_lsb = $&b7_step_lsb"
echo "worst_bit_lsb = $&worst_bit_lsb"
echo "c_array_ff = $&c_array_ff"
echo "c_ts_ff = $&c_ts_ff"
echo "c_bt_ff = $&c_bt_ff"
echo "c_b0_ff = $&c_b0_ff"
echo "c_b1_ff = $&c_b1_ff"
echo "c_b2_ff = $&c_b2_ff"
echo "c_b3_ff = $&c_b3_ff"
echo "c_b4_ff = $&c_b4_ff"
echo "c_b5_ff = $&c_b5_ff"
echo "c_b6_ff = $&c_b6_ff"
echo "c_b7_ff = $&c_b7_ff"
echo "unit_ff = $&unit_ff"
.endc

.end
