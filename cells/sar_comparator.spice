* ------------------------------------------------------------------------------
* sar_comparator.spice    StrongARM latch with NAND SR output latch
* ------------------------------------------------------------------------------

.subckt sar_comparator inp inn clkc cmp vddc vss

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

XMT   tsw   clkc vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML   tail  vss  tsw  vddc sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 2.3 uA at tt lengthens integration and cuts latch offset

* Each matched device is drawn as two halves on the diagonals of a
* common-centroid quad, so the halves are listed apart for the mismatch samples.

XM1A  dn    inp  tail vddc sky130_fd_pr__pfet_01v8_lvt w=1.5  l=1    nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 0.37 uA/um, gm/ID 11 (tt, L 1), 3 um2 a side for 8.9 mV pair sigma
XM1B  dn    inp  tail vddc sky130_fd_pr__pfet_01v8_lvt w=1.5  l=1    nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ second half of XM1, diagonal in the quad
XM2A  dp    inn  tail vddc sky130_fd_pr__pfet_01v8_lvt w=1.5  l=1    nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 0.37 uA/um, gm/ID 11 (tt, L 1), 3 um2 a side for 8.9 mV pair sigma
XM2B  dp    inn  tail vddc sky130_fd_pr__pfet_01v8_lvt w=1.5  l=1    nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ second half of XM2, diagonal in the quad

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------

XM3A  outn  outp dn   vddc sky130_fd_pr__pfet_01v8     w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ 0.45 of its Vt mismatch reaches the input, so 1 um2 a side
XM3B  outn  outp dn   vddc sky130_fd_pr__pfet_01v8     w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ second half of XM3
XM4A  outp  outn dp   vddc sky130_fd_pr__pfet_01v8     w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ 0.45 of its Vt mismatch reaches the input, so 1 um2 a side
XM4B  outp  outn dp   vddc sky130_fd_pr__pfet_01v8     w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ second half of XM4
XM5A  outn  outp vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XM5B  outn  outp vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XM6A  outp  outn vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XM6B  outp  outn vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

XMR1  dn    clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2  dp    clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3  outn  clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4  outp  clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* outn and outp see only these two gates, and the inverters rise and fall
* together in reset and early evaluation. The SR latch's state change stays
* behind them, so no latch node gets a kick that depends on the last decision.
XMP1  on_b  outn vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate for the least load on outn, and the latch still settles well inside the 500 ns evaluation at ss_cold
XMN1  on_b  outn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate, the same on both sides
XMP2  op_b  outp vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMP1, equal load on outp
XMN2  op_b  outp vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMN1

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------

* Both inverter outputs are high in reset, so the latch holds. cmp rises when
* outp wins (inp above inn).

* cmp = NAND(op_b, cmpb)
XMQ1  cmp   op_b vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-up, since cmp carries only the kit buffer's input, the clamp's drain and its wire, and it settles well inside evaluation at ss_cold
XMQ2  cmp   cmpb vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMQ3  cmp   cmpb qa   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, still stronger than the pull-up, so the latch flips fast
XMQ4  qa    op_b vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ op_b at the bottom keeps qa at vss through reset

* cmpb = NAND(on_b, cmp)
XMB1  cmpb  on_b vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMQ1, cmpb carries a matching wire
XMB2  cmpb  cmp  vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMQ2
XMB3  cmpb  cmp  qb   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMQ3
XMB4  qb    on_b vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMQ4

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

XMC   vss   vddc vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=8    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ about 1.1 pF, each reset pulls about 20 fC from vddc through the n-well

.ends sar_comparator
