* ------------------------------------------------------------------------------
* sar_top_switch.spice    top-plate switch to vcm
* ------------------------------------------------------------------------------

* Drawn at the top-plate pin above the array. Its drain junction on top is the
* top plate's own load to the substrate and its leakage path over the 8 us of
* the decisions, so top is the single minimum drain of one finger. vdda ties
* the n-well guard ring around the device, which collects carriers injected
* into the substrate nearby before they reach the top-plate junction.

.subckt sar_top_switch top vcm tsw vdda vss

* Standard-Vt and minimum size to hold injection and leakage down. An NMOS alone
* is enough because top is at vcm whenever tsw is high.
XNTOP top tsw vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet_01v8_ss L=0.15 VGS=1.02: Ron*W = 3.3 kOhm um, 0.5 mV step at ff_hot

.ends sar_top_switch
