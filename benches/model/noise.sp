comparator noise, integration time and input capacitance
* ------------------------------------------------------------------------------
* noise.sp    comparator noise, integration time and input capacitance
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise is estimated at a frozen operating point. The clock
* is held low with the pair's drain nodes (and the latch outputs) held at their
* values a quarter of the way into the integration of a transient at this
* corner, and the differential current into those holds is referred to inp by
* .noise. The input density is integrated from 1 kHz with the sinc squared
* window of an integrator of length T_int, whose noise bandwidth is 1/(2 T_int).

.include @HEADER@
.include @NETLIST@
@LIBRARY@

* KLU gives wrong noise spectra
.options sparse

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDDA  vdda   0      {vdd}
VDDD  vddd   0      {vdd}
VCM   vcmsrc 0      0.6
RCM   vcmsrc inn    1k noisy=0

* inp is the noise input, as the top plate that drives it is noiseless
VNIN  inp    0      dc 0.6 ac 1

* ------------------------------------------------------------------------------
* Clock and controls through kit buffers
* ------------------------------------------------------------------------------

* Transient decision at 1.1 us, with the enable register taking cen at 0.6 us
VCLK  clksrc 0      dc 0 pulse({vdd} 0 0.1u 1n 1n 0.499u 1u)
XBCK  clksrc 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_2
VCEN  censrc 0      {vdd}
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

* The slave of the enable register holds cen in the noise operating point
.nodeset v(xpd.sa)=0

* ------------------------------------------------------------------------------
* Holds on the inner nodes and the sensed difference
* ------------------------------------------------------------------------------

* Open (1 TOhm) in the transient and the AC run, 1 Ohm for the noise run
VHN   hn     0      0
RHN   xdut.dn   hn  1e12 noisy=0
VHP   hp     0      0
RHP   xdut.dp   hp  1e12 noisy=0
VHON  hon    0      0
RHON  xdut.outn hon 1e12 noisy=0
VHOP  hop    0      0
RHOP  xdut.outp hop 1e12 noisy=0

HSN   sn     0      VHN 1
HSD   sd     sn     VHP -1

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* integration time, clkc fall to the latch outputs' common mode at 0.4 V
* (about the threshold of the latch NMOS)
tran 0.5n 1.5u 0 0.5n
let half = v(vdda)[0] / 2
let common = (v(xdut.outp) + v(xdut.outn)) / 2
meas tran fall when v(clkc) = $&half fall=1 td=1.05u
meas tran open when common = 0.4 rise=1 td=1.05u
let tint = open - fall
if tint < 1n
  echo "noise: integration shorter than 1 ns"
  quit 1
end
let early = fall + tint / 4
meas tran vdn  find v(xdut.dn)   at=$&early
meas tran vdp  find v(xdut.dp)   at=$&early
meas tran vdon find v(xdut.outn) at=$&early
meas tran vdop find v(xdut.outp) at=$&early
setplot const
let tint = tran1.tint
let vdn  = tran1.vdn
let vdp  = tran1.vdp
let vdon = tran1.vdon
let vdop = tran1.vdop
let supply = tran1.v(vdda)[0]
destroy tran1

* input capacitance in reset, at 1 MHz
alter vclk dc = $&supply
op
if v(clkc) < 0.9 * supply
  echo "noise: comparator not in reset for the AC run"
  quit 1
end
destroy all
ac lin 1 1meg 1meg
let cin = imag(-i(vnin)) / (2 * pi * 1meg)
setplot const
let cin = ac1.cin
destroy ac1

* noise operating point in evaluation
alter vclk dc = 0
alter vhn  dc = $&vdn
alter vhp  dc = $&vdp
alter vhon dc = $&vdon
alter vhop dc = $&vdop
alter rhn  = 1
alter rhp  = 1
alter rhon = 1
alter rhop = 1
op
if v(clkc) > 0.1 * supply
  echo "noise: comparator not in evaluation for the noise run"
  quit 1
end
if abs(v(xdut.dn) - vdn) > 1m
  echo "noise: drain node not held"
  quit 1
end
destroy all

* input density, decades to 10 MHz and a linear sweep above, where the window
* swings, with the tail above 2 GHz taken as white
let total = 0
noise v(sd) vnin dec 20 1k 10meg
setplot noise1
let f = frequency
let x = pi * f * tint
let s = inoise_spectrum^2 * (sin(x) / x)^2
let last = length(f) - 1
let ds = (s[1,last] + s[0,last-1]) * (f[1,last] - f[0,last-1]) / 2
let part = mean(ds) * length(ds)
setplot const
let total = noise1.part

noise v(sd) vnin lin 2000 10meg 2g
setplot noise3
let f = frequency
let x = pi * f * tint
let s = inoise_spectrum^2 * (sin(x) / x)^2
let last = length(f) - 1
let ds = (s[1,last] + s[0,last-1]) * (f[1,last] - f[0,last-1]) / 2
let part = mean(ds) * length(ds)
let tail = inoise_spectrum[last]^2 / (2 * pi^2 * tint^2 * f[last])
setplot const
let total = total + noise3.part + noise3.tail

let comparator_noise_v     = sqrt(total)
let comparator_input_cap_f = cin
let integration_s          = tint
print comparator_noise_v comparator_input_cap_f integration_s
.endc

.end
