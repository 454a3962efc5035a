* ------------------------------------------------------------------------------
* sar_drivers.spice    split-gate bottom-plate drivers on vref
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gate logic of one plate driver
* ------------------------------------------------------------------------------

* pg = NAND3(act, d, ngs) and ng = pg AND (park OR act AND NOT d). Each side waits
* for the other output device to be off (pg sensed directly, ng through its sense
* inverter), so a change of d never turns both on together. sg = ng AND NOT b
* drives the hold device, which the same ngb edge turns off with the pull-down.
* Unless a device says otherwise it is minimum size. The pull-ups are HVT
* because a short standard-Vt PMOS leaks several nA at ff_hot in the kit model.
* Junction areas and perimeters are those of the drawn layout, where series
* devices share diffusion without a contact.
*
* A PMOS whose gate comes from a kit buffer on vddd (d, en, smp, park) is L 0.35.
* vddd may sit 0.36 V below vdda, and then an HVT PMOS of W 0.42 with its gate at
* vddd conducts 28 nA at L 0.15 and 0.12 nA at L 0.35 (ff, 85 C).
.subckt sar_drivers_gate d act park b pg ng sg vref vdda vss

* data inverter
XMI1P db  d    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.0903 pd=1.42 ps=0.85 $ gate on vddd
XMI1N db  d    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* pull-up gate
XMA1P pg  act  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.1512 pd=1.62 ps=1.27
XMA2P pg  d    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.1512 as=0.1512 pd=1.27 ps=1.27 $ gate on vddd, W 0.84 turns the pull-up off as fast as at L 0.15
XMA3P pg  ngs  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1512 as=0.0903 pd=1.27 ps=0.85
XMA1N pg  act  na1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMA2N na1 d    na2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
XMA3N na2 ngs  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=0.95 ps=0.95

* pull-down gate, inverted
* The park PMOS sits at vdda, so nb3 is already high when act falls at the
* start of sampling and the pull-down lets go before the input gates close.
XMB1N ngb pg   nb1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMB2N nb1 park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
XMB3N nb1 act  nb2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMB4N nb2 db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
XMB1P ngb pg   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.1512 pd=1.62 ps=1.27
XMB2P nb3 park vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.3318 as=0.3948 pd=2.54 ps=3.53 $ gate on vddd, W 1.68 and XMB3P release ng and sg before the input gates conduct at ss_cold
XMB3P ngb act  nb3  vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1932 as=0.1806 pd=1.37 ps=1.27 $ ngb drives four gates
XMB4P ngb db   nb3  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1932 as=0.1512 pd=1.37 ps=1.27

* pull-down gate drive
XMC1P ng  ngb  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMC1N ng  ngb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* pull-down sense
XMD1P ngs ng   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMD1N ngs ng   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* plate-low sense on vref, sg = NOR(b, ngb)
* It lets the hold device take over once the weak pull-down has brought the
* plate below about 0.25 V, so the plate falls slowly and is then held firmly
* while the comparator decides. A weakly held plate floats on the scale of the
* comparator's kickback and moved a decision by about 1 mV.
XMS1P ns1 ngb  vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.125 as=0.0693 pd=1.015 ps=0.75 $ LVT, full drive from vref at ss_cold; its gate at vdda turns it hard off
XMS2P sg  b    ns1  vref sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1113 as=0.125 pd=1.37 ps=1.015 $ standard-Vt and L 1, so it turns on only near ground and sg rises over a few ns
XMS1N sg  ngb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2352 as=0.1113 pd=1.54 ps=0.95 $ releases the hold as fast as ng falls
XMS2N sg  b    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.2352 as=0.2898 pd=1.54 ps=2.22

.ends sar_drivers_gate

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------

.subckt sar_drivers bt b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 en park smp vref vdda vss

* shared enable
XME1P enb en   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.0903 pd=1.42 ps=0.85 $ gate on vddd
XME1N enb en   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* The series PMOS of this NOR3 stay at minimum width on purpose. Their slow rise
* of act after smp falls turns the drivers on a few ns after the input gates
* have opened at ss_cold, while a rising smp still turns the drivers off at once.
XMF1P nf1 smp  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.0693 as=0.1218 pd=0.75 ps=1.42 $ gate on vddd
XMF2P nf2 park nf1  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.0903 as=0.0693 pd=0.85 ps=0.75 $ gate on vddd
XMF3P act enb  nf2  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.0903 pd=1.62 ps=0.85
XMF1N act smp  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1638 pd=0.95 ps=1.62
XMF2N act park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
XMF3N act enb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* bit gates
XG7 d7 act park b7 pg7 ng7 sg7 vref vdda vss sar_drivers_gate
XG6 d6 act park b6 pg6 ng6 sg6 vref vdda vss sar_drivers_gate
XG5 d5 act park b5 pg5 ng5 sg5 vref vdda vss sar_drivers_gate
XG4 d4 act park b4 pg4 ng4 sg4 vref vdda vss sar_drivers_gate
XG3 d3 act park b3 pg3 ng3 sg3 vref vdda vss sar_drivers_gate
XG2 d2 act park b2 pg2 ng2 sg2 vref vdda vss sar_drivers_gate
XG1 d1 act park b1 pg1 ng1 sg1 vref vdda vss sar_drivers_gate
XG0 d0 act park b0 pg0 ng0 sg0 vref vdda vss sar_drivers_gate

* bt gate, ngt = park OR act
XMT1P nt1 park vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.35 ad=0.2289 as=0.2604 pd=2.35  ps=2.92  $ gate on vddd, W 1.26 releases bt as fast as at L 0.15
XMT2P ntb act  nt1  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.0903 pd=1.62 ps=0.85
XMT1N ntb park vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMT2N ntb act  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95
XMT3P ngt ntb  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.0903 pd=1.62 ps=0.85
XMT3N ngt ntb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95

* ------------------------------------------------------------------------------
* Output devices
* ------------------------------------------------------------------------------

* Pull-up fingers are binary down to bit 4 and one finger below. The pull-up
* n-well is tied to vref, so Vsb = 0.
*
* A plate is pulled down by one weak finger at L 1, and the hold device, sized
* as the former pull-down, takes over near ground. Strong pull-downs pulled the
* other plates down before the bit-7 pull-up had turned on, b7 followed them
* through its 313 fF to b6, and the top plate fell below ground, where the
* top-plate switch conducts. Into 1 pF at tt a pull-up finger takes 34 ns and
* a weak finger 16 ns, and the plates hold about 1.25 pF (b7) to 0.16 pF (b3).
XMP7 b7 pg7 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.0693 as=0.0759 pd=0.75 ps=0.8337 $ pfet_01v8_lvt_ss L=0.35 VGS=1.2: Ron*W = 8.8 kOhm um, 200 fF in 0.5 ns
XMN7 b7 ng7 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ a quarter of the bit-7 pull-up, 20 ns on b7
XMH7 b7 sg7 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 ad=0.1113 as=0.1179 pd=0.95 ps=1.0337 $ the former pull-down, nfet_01v8_ss L=0.15 VGS=1.2: Ron*W = 2.3 kOhm um
XMP6 b6 pg6 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.0693 as=0.0824 pd=0.75 ps=0.9175 $ 148 fF in 0.8 ns
XMN6 b6 ng6 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ half the bit-6 pull-up, 13 ns on b6
XMH6 b6 sg6 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 ad=0.1113 as=0.1244 pd=0.95 ps=1.1175 $ half of bit 7
XMP5 b5 pg5 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.0693 as=0.0955 pd=0.75 ps=1.085 $ 88 fF in 0.9 ns
XMN5 b5 ng5 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ equal to the bit-5 pull-up, 8 ns on b5
XMH5 b5 sg5 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 ad=0.1113 as=0.1376 pd=0.95 ps=1.285 $ quarter of bit 7
XMP4 b4 pg4 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.0693 pd=1.42 ps=0.75 $ 47 fF in 1.0 ns
XMN4 b4 ng4 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ L 1 as well, since bits 4 to 0 couple 130 fF to b7
XMH4 b4 sg4 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 $ eighth of bit 7
XMP3 b3 pg3 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.0693 pd=1.42 ps=0.75 $ smallest LVT width with a model
XMN3 b3 ng3 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ as bit 4
XMH3 b3 sg3 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 $ minimum
XMP2 b2 pg2 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.0693 pd=1.42 ps=0.75 $ minimum
XMN2 b2 ng2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ as bit 4
XMH2 b2 sg2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 $ minimum
XMP1 b1 pg1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.0693 pd=1.42 ps=0.75 $ minimum
XMN1 b1 ng1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ as bit 4
XMH1 b1 sg1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 $ minimum
XMP0 b0 pg0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.1218 as=0.0693 pd=1.42 ps=0.75 $ minimum
XMN0 b0 ng0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    m=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 $ as bit 4
XMH0 b0 sg0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 $ minimum

* bt is never driven to vref, so it has a pull-down only
XMNT bt ngt vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 ad=0.1638 as=0.1638 pd=1.62 ps=1.62 $ minimum

.ends sar_drivers
