* ------------------------------------------------------------------------------
* sar_comparator.spice    StrongARM latch with NOR SR output latch
* ------------------------------------------------------------------------------

.subckt sar_comparator inp inn clkc cmp vddc vss

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

XMT   tsw   clkc vddc vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML   tail  vss  tsw  vddc sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 2.3 uA at tt lengthens integration and cuts latch offset
XM1   dn    inp  tail vddc sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 0.37 uA/um, gm/ID 11 (tt, L 1), 3 um2 for 8.9 mV pair sigma
XM2   dp    inn  tail vddc sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 0.37 uA/um, gm/ID 11 (tt, L 1), 3 um2 for 8.9 mV pair sigma

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------

XM3   outn  outp dn   vddc sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.45 of its Vt mismatch reaches the input, so 1 um2
XM4   outp  outn dp   vddc sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.45 of its Vt mismatch reaches the input, so 1 um2
XM5   outn  outp vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XM6   outp  outn vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

XMR1  dn    clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2  dp    clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3  outn  clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4  outp  clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* NOR SR latch
* ------------------------------------------------------------------------------

* cmp = NOR(outn, cmpb)
XMQ1  qa    outn vddc vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2  cmp   cmpb qa   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ3  cmp   outn vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ4  cmp   cmpb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cmpb = NOR(outp, cmp)
XMB1  qb    outp vddc vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2  cmpb  cmp  qb   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB3  cmpb  outp vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4  cmpb  cmp  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

XMC   vss   vddc vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=8    nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ about 1.1 pF, each reset pulls about 20 fC from vddc through the n-well

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWT   tail  vss  0.5f
CWDN  dn    vss  0.5f
CWDP  dp    vss  0.5f
CWON  outn  vss  1f
CWOP  outp  vss  1f
CWQ   cmp   vss  2f
CWQB  cmpb  vss  1f
CWI   inp   vss  1f
CWR   inn   vss  1f

.ends sar_comparator
