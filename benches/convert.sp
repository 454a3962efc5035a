shearcap convert: one warm-up and eight DC conversions
* ------------------------------------------------------------------------------
* convert.sp    whole converter on eight DC inputs
* ------------------------------------------------------------------------------

.include ../cells/sar_adc.spice

.param vdd=1.8 vref=1.2

.include sar_frame.spice

* ------------------------------------------------------------------------------
* Input at code centres
* ------------------------------------------------------------------------------

* Warm-up at code 128, then codes 13 46 78 111 144 177 209 242. Each value
* moves 4 us before its own sampling edge, while the input switch is open.
vins vins 0 pwl(
+ 0      0.602344  7.5u  0.602344  7.6u  0.063281
+ 17.5u  0.063281  17.6u 0.217969  27.5u 0.217969  27.6u 0.367969
+ 37.5u  0.367969  37.6u 0.522656  47.5u 0.522656  47.6u 0.677344
+ 57.5u  0.677344  57.6u 0.832031  67.5u 0.832031  67.6u 0.982031
+ 77.5u  0.982031  77.6u 1.136719)

vrsts  rsts 0 pwl(0 0 1.2u 0 1.202u {vdd})
vpds   pd   0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vins vin vref vcm clk valid data7 data6 data5 data4 data3 data2 data1 data0
+ xadc.top xadc.tsw xadc.cen xadc.smp vdda vrefs vcms i(vdda) i(vrefs) i(vcms)
tran 5n 92.2u
* CPU seconds of the transient (ngspice times it with getrusage); the run
* holds 9.22 conversions, so one conversion takes this figure over 9.22
rusage trantime

* Analog and reference power over the eight conversions after the warm-up
let supply = -v(vdda)*i(vdda) - v(vrefs)*i(vrefs) - v(vcms)*i(vcms)
meas tran supply_w avg supply from=11.5u to=91.5u
let power_uw = supply_w*1e6
print power_uw

wrdata convert.txt vins vin vref vcm clk valid data7 data6 data5 data4 data3 data2 data1 data0
+ xadc.top xadc.tsw xadc.cen xadc.smp
.endc
.end
