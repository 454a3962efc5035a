* ------------------------------------------------------------------------------
* sar_powerdown.spice    comparator supply header, clock gate, output clamp
* ------------------------------------------------------------------------------

.subckt sar_powerdown clk cen pd clkc vddc cmp vdda vss

* Sizes: every gate below stays powered from vdda in power-down, so its off
* PMOS leaks into the specification's row. Unless a device says otherwise,
* an NMOS is the minimum W 0.42 L 0.15 and a PMOS W 0.42 L 0.35: an off
* pfet_01v8 of W 0.42 with 1.98 V across it leaks 13 nA at L 0.15 and
* 0.01 nA at L 0.35 at ff_hot (one-device operating point). The gates drive
* only a few fF of local wire and gate.

* Junction areas are those of the drawn row, where series devices and
* neighbouring gates share diffusion.

* ------------------------------------------------------------------------------
* Power-down buffer
* ------------------------------------------------------------------------------

XP1   pdb   pd   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2604 as=0.1554 pd=2.3  ps=1.21 $ W 0.84: pdb drives four gates, eight device gates
XN1   pdb   pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99
XP2   pdh   pdb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2604 as=0.1554 pd=2.3  ps=1.21 $ W 0.84: pdh drives the 4 um header gate
XN2   pdh   pdb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99

* ------------------------------------------------------------------------------
* Comparator supply header
* ------------------------------------------------------------------------------

XMH   vddc  pdh  vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.35 nf=1 ad=0.74   as=1.24   pd=4.74 ps=9.24 $ Ron 1.9 kOhm at tt; off at ff_hot it leaks 0.005 nA at L 0.35 and 137 nA at L 0.15; drawn as two 2 um fingers on one drain, which halves the vddc junction

* vddc is grounded in power-down. Header leakage alone would hold it near
* vdda, and a latch that settled with cmp high would then fight the clamp.
XNV   vddc  pdh  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99

* ------------------------------------------------------------------------------
* Gated local clock
* ------------------------------------------------------------------------------

* ckb = NAND(clk, pdb), static in power-down while clk keeps running
XP3   ckb   clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XP4   ckb   pdb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.0777 pd=0.79 ps=0.79
XN3   ckb   clk  n1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99
XN4   n1    pdb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1197 pd=0.99 ps=0.99

* ck = NOT ckb
XP5   ck    ckb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1302 as=0.0777 pd=1.46 ps=0.79
XN5   ck    ckb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99

* ------------------------------------------------------------------------------
* Enable register on the rising edge
* ------------------------------------------------------------------------------

* cen is retimed to the rising edge so that the comparator sits in reset
* through the sampling cycles. A comparator held in evaluation at the
* sampling instant leaves the pair channel charge on the floating top plate,
* which returns as a shift of about 30 mV (ff_hot) at the first reset.

* master, transparent while ck is low
XP6   ma    ck   cen  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XN6   ma    ckb  cen  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66

* mb = NAND(ma, pdb), clears the master in power-down
XP7   mb    ma   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.0777 pd=0.79 ps=0.79
XP8   mb    pdb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1302 as=0.0777 pd=1.46 ps=0.79
XN7   mb    ma   n2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1197 pd=0.99 ps=0.99
XN8   n2    pdb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66

* master keeper
XP9   mf    mb   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XN9   mf    mb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66
XP10  ma    ckb  mf   vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.0777 pd=0.79 ps=0.79
XN10  ma    ck   mf   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1197 pd=0.99 ps=0.99

* slave, transparent while ck is high
XP11  sa    ckb  mb   vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.0777 pd=0.79 ps=0.79
XN11  sa    ck   mb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1197 pd=0.99 ps=0.99

* cenr = NOR(sa, pdh)
XP12  n3    pdh  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.1554 as=0.2604 pd=1.21 ps=2.3  $ W 0.84: two PMOS in series
XP13  cenr  sa   n3   vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2604 as=0.1554 pd=2.3  ps=1.21 $ W 0.84: two PMOS in series
XN12  cenr  sa   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66
XN13  cenr  pdh  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66

* slave keeper
XP14  sf    cenr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XN14  sf    cenr vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66
XP15  sa    ck   sf   vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.0777 pd=0.79 ps=0.79
XN15  sa    ckb  sf   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1197 pd=0.99 ps=0.99

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------

* open = NAND(ckb, cenr), so reset is held whenever cenr is low
XP16  open  ckb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XP17  open  cenr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XN16  open  ckb  n4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99
XN17  n4    cenr vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66

* clkn = NAND(open, pdb)
XP18  clkn  open vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XP19  clkn  pdb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.0777 as=0.1302 pd=0.79 ps=1.46
XN18  clkn  open n5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99
XN19  n5    pdb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1197 as=0.1722 pd=0.99 ps=1.66

* clkc = NOT clkn
XP20  clkc  clkn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2604 as=0.2604 pd=2.3  ps=2.3  $ W 0.84: clkc drives the comparator's tail switch and four reset NMOS
XN20  clkc  clkn vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1722 pd=1.66 ps=1.66

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------

XNC   cmp   pdh  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1722 as=0.1197 pd=1.66 ps=0.99

.ends sar_powerdown
