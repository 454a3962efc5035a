powerdown_block: sar_powerdown alone, vdda current in power-down and energy enabled
* ------------------------------------------------------------------------------
* powerdown_block.sp    sar_powerdown held in power-down, then converting
* ------------------------------------------------------------------------------

* pdon = 1 holds pd high with cen low, pdon = 0 releases pd and toggles cen as
* in a conversion (high through the eight decisions of every ten cycles).
.param pdon = 0

* Each clock edge moves a few fC through vdda by coupling, and at the default
* tolerances the charge error of those spikes averages to +-0.5 nA, far above
* the leakage. Tight tolerances bring it to the gmin floor of about 0.04 nA.
.options reltol=1e-5 abstol=1e-15 chgtol=1e-18

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* Rising clock edges at 0.5 us and every microsecond after. cen follows a
* rising edge by 5 ns, as from the logic's register.
Vclk  clk_a 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Vpd   pd_a  0 {pdon*vdd}
Vcen  cen_a 0 PULSE(0 {(1-pdon)*vdd} 2.505u 1n 1n 7.999u 10u)

XBclk clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1
XBpd  pd_a  0 0 vddd vddd pd  sky130_fd_sc_hd__buf_1
XBcen cen_a 0 0 vddd vddd cen sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Device under test and the comparator's loads
* ------------------------------------------------------------------------------

XDUT clk cen pd clkc vddc cmp vdda 0 sar_powerdown

* the comparator with its inputs on vcm, and cmp into its kit buffer
VCM   vcmsrc 0 0.6
RCM   vcmsrc vcm 1k
XCMP  vcm vcm clkc cmp vddc 0 sar_comparator
XBO   cmp 0 0 vddd vddd cmpbuf sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vdda vddc clkc i(vdda)

* Enabled: energy from vdda over the second conversion, a clock cycle
tran 1n 20.6u
meas tran q_conv integ i(vdda) from=10.5u to=20.5u
meas tran v_supply avg v(vdda) from=10.5u to=20.5u
let energy_fj = abs(q_conv)*v_supply*1e15/10
print energy_fj

* Power-down: the last 3 us of 6 us, after every node has settled
alterparam pdon = 1
reset
tran 1n 6u
meas tran i_pd avg i(vdda) from=3u to=6u
let current_na = abs(i_pd)*1e9
print current_na
.endc
.end
