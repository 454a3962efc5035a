* ------------------------------------------------------------------------------
* sar_drivers.spice    split-gate bottom-plate drivers on vref
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gate logic of one plate driver
* ------------------------------------------------------------------------------

* pg = NAND3(act, d, ngs) and ng = pg AND (park OR act AND NOT d). Each side waits
* for the other output device to be off (pg sensed directly, ng through its sense
* inverter), so a change of d never turns both on together. Every device is
* minimum size. The pull-ups are HVT because a short standard-Vt PMOS leaks
* several nA at ff_hot in the kit model.
.subckt sar_drivers_gate d act park pg ng vdda vss

* data inverter
XMI1P db  d    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N db  d    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up gate
XMA1P pg  act  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2P pg  d    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3P pg  ngs  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1N pg  act  na1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2N na1 d    na2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3N na2 ngs  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down gate, inverted
XMB1N ngb pg   nb1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2N nb1 park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N nb1 act  nb2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N nb2 db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P ngb pg   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P ngb park nb3  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3P nb3 act  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4P nb3 db   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down gate drive
XMC1P ng  ngb  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1N ng  ngb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down sense
XMD1P ngs ng   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1N ngs ng   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwpg pg vss 2f
Cwng ng vss 2f

.ends sar_drivers_gate

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------

.subckt sar_drivers bt b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 en park smp vref vdda vss

* shared enable
XME1P enb en   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME1N enb en   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The series PMOS of this NOR3 stay at minimum width on purpose. Their slow rise
* of act after smp falls turns the drivers on about 2 ns after the input gates
* have opened at ss_cold, while a rising smp still turns the drivers off at once.
XMF1P nf1 smp  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2P nf2 park nf1  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3P act enb  nf2  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1N act smp  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2N act park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3N act enb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwact act vss 5f

* bit gates
XG7 d7 act park pg7 ng7 vdda vss sar_drivers_gate
XG6 d6 act park pg6 ng6 vdda vss sar_drivers_gate
XG5 d5 act park pg5 ng5 vdda vss sar_drivers_gate
XG4 d4 act park pg4 ng4 vdda vss sar_drivers_gate
XG3 d3 act park pg3 ng3 vdda vss sar_drivers_gate
XG2 d2 act park pg2 ng2 vdda vss sar_drivers_gate
XG1 d1 act park pg1 ng1 vdda vss sar_drivers_gate
XG0 d0 act park pg0 ng0 vdda vss sar_drivers_gate

* bt gate, ngt = park OR act
XMT1P nt1 park vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P ntb act  nt1  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1N ntb park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N ntb act  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3P ngt ntb  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3N ngt ntb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output devices
* ------------------------------------------------------------------------------

* Fingers are binary down to bit 4 and one finger below, which keeps the time
* constants within a factor of two. The pull-up n-well is tied to vref, so Vsb = 0.
XMP7 b7 pg7 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet_01v8_lvt_ss L=0.35 VGS=1.2: Ron*W = 8.8 kOhm um, 200 fF in 0.5 ns
XMN7 b7 ng7 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet_01v8_ss L=0.15 VGS=1.62: Ron*W = 0.94 kOhm um
XMP6 b6 pg6 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 148 fF in 0.8 ns
XMN6 b6 ng6 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of bit 7
XMP5 b5 pg5 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 88 fF in 0.9 ns
XMN5 b5 ng5 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quarter of bit 7
XMP4 b4 pg4 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 47 fF in 1.0 ns
XMN4 b4 ng4 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eighth of bit 7
XMP3 b3 pg3 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest LVT width with a model
XMN3 b3 ng3 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP2 b2 pg2 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN2 b2 ng2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP1 b1 pg1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN1 b1 ng1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP0 b0 pg0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN0 b0 ng0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bt is never driven to vref, so it has a pull-down only
XMNT bt ngt vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends sar_drivers
