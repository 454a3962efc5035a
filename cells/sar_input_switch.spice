* ------------------------------------------------------------------------------
* sar_input_switch.spice    bottom-plate input gates
* ------------------------------------------------------------------------------

.subckt sar_input_switch vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda vss

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

* HVT pull-ups, because a short standard-Vt PMOS of 1 um leaks about 57 nA at
* ff_hot in the kit model
XMD1P smpb smp  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 52 fF of PMOS gates in 1.5 ns at ss_cold
XMD1N smpb smp  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, gates close 0.3 ns after the drivers release at ss_cold
XMD2P smpn smpb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 28 fF of NMOS gates
XMD2N smpn smpb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the NMOS gates within 1 ns

* ------------------------------------------------------------------------------
* Bottom-plate transmission gates
* ------------------------------------------------------------------------------

* Fingers follow the plate weight down to bit 4, so bits 3 to 7 share one time
* constant. The PMOS carries most of the current above 0.8 V, and its n-well on
* vdda adds body effect, so one finger is near 60 kOhm at 0.9 V and ss_cold.
XNT7 vin smpn b7 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet_01v8_lvt_ss L=0.15 VGS=1.02: Ron*W = 2.2 kOhm um
XPT7 vin smpb b7 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet_01v8_lvt_ss L=0.35 VGS=0.9: Ron*W = 18.4 kOhm um, 386 fF in 1.5 ns
XNT6 vin smpn b6 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of bit 7
XPT6 vin smpb b6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 194 fF
XNT5 vin smpn b5 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quarter of bit 7
XPT5 vin smpb b5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 98 fF
XNT4 vin smpn b4 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eighth of bit 7
XPT4 vin smpb b4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 fF
XNT3 vin smpn b3 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest LVT width with a model
XPT3 vin smpb b3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 26 fF
XNT2 vin smpn b2 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, faster than bit 3
XPT2 vin smpb b2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 14 fF
XNT1 vin smpn b1 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPT1 vin smpb b1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 fF
XNT0 vin smpn b0 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPT0 vin smpb b0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 fF
XNTT vin smpn bt vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XPTT vin smpb bt vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 fF

.ends sar_input_switch
