* ------------------------------------------------------------------------------
* sar_adc.spice    shearcap top level, leaves and co-simulated logic
* ------------------------------------------------------------------------------

* The logic runs in Icarus through d_cosim, from build/rtl/sar_logic.vvp (make rtl).
* Every logic signal enters and leaves it through sky130_fd_sc_hd buffers on
* vddd, so the analog blocks see real gate edges and the pins real loads.

.subckt sar_adc vin vcm vref clk rst_n pd data7 data6 data5 data4 data3 data2 data1 data0 valid
+ vdda vddd vss

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

xswitch  vin bt b0 b1 b2 b3 b4 b5 b6 b7 smp vdda vss sar_input_switch
xtopsw   top vcm tsw vdda vss sar_top_switch
xdrivers bt b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 en park smp vref vdda vss sar_drivers
xarray   top bt b0 b1 b2 b3 b4 b5 b6 b7 vss sar_array
xcomp    top vcm clkc cmp vddc vss sar_comparator
xpower   clk_gated cen park clkc vddc cmp vdda vss sar_powerdown

* ------------------------------------------------------------------------------
* Pin and comparator buffers into the logic
* ------------------------------------------------------------------------------

xin_clk   clk   vss vss vddd vddd clk_buf  sky130_fd_sc_hd__buf_2
xin_rst   rst_n vss vss vddd vddd rst_buf  sky130_fd_sc_hd__buf_1
xin_pd    pd    vss vss vddd vddd pd_buf   sky130_fd_sc_hd__buf_1
xin_cmp   cmp   vss vss vddd vddd cmp_buf  sky130_fd_sc_hd__buf_1

ato_logic [clk_buf rst_buf pd_buf cmp_buf] [clk_l rst_l pd_l cmp_l] sar_adc_sense
.model sar_adc_sense adc_bridge in_low={vddd/2} in_high={vddd/2}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

alogic [clk_l rst_l pd_l cmp_l]
+ [smp_l tsw_l en_l park_l cen_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+  q7_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l valid_l clkg_l] sar_adc_logic
.model sar_adc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]

* Register outputs, edges of a driving flop
afrom_logic
+ [smp_l tsw_l en_l park_l cen_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+  q7_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l valid_l clkg_l]
+ [smp_q tsw_q en_q park_q cen_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q
+  q7_q q6_q q5_q q4_q q3_q q2_q q1_q q0_q valid_q clkg_q] sar_adc_drive
.model sar_adc_drive dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* ------------------------------------------------------------------------------
* Buffers to the analog blocks
* ------------------------------------------------------------------------------

xout_smp  smp_q  vss vss vddd vddd smp  sky130_fd_sc_hd__buf_2
xout_tsw  tsw_q  vss vss vddd vddd tsw  sky130_fd_sc_hd__buf_1
xout_en   en_q   vss vss vddd vddd en   sky130_fd_sc_hd__buf_1
xout_park park_q vss vss vddd vddd park sky130_fd_sc_hd__buf_1
xout_cen  cen_q  vss vss vddd vddd cen  sky130_fd_sc_hd__buf_1
xout_d7   d7_q   vss vss vddd vddd d7   sky130_fd_sc_hd__buf_1
xout_d6   d6_q   vss vss vddd vddd d6   sky130_fd_sc_hd__buf_1
xout_d5   d5_q   vss vss vddd vddd d5   sky130_fd_sc_hd__buf_1
xout_d4   d4_q   vss vss vddd vddd d4   sky130_fd_sc_hd__buf_1
xout_d3   d3_q   vss vss vddd vddd d3   sky130_fd_sc_hd__buf_1
xout_d2   d2_q   vss vss vddd vddd d2   sky130_fd_sc_hd__buf_1
xout_d1   d1_q   vss vss vddd vddd d1   sky130_fd_sc_hd__buf_1
xout_d0   d0_q   vss vss vddd vddd d0   sky130_fd_sc_hd__buf_1

* The logic's gated clock, which stops in power-down. buf_1, since it drives
* only the two gates of sar_powerdown's clock input and its wire.
xout_clkg clkg_q vss vss vddd vddd clk_gated sky130_fd_sc_hd__buf_1
Cwire_clkg clk_gated vss 25f $ floorplan estimate, up one side of the array to sar_powerdown with its vss shield

* ------------------------------------------------------------------------------
* Output pins
* ------------------------------------------------------------------------------

xout_q7    q7_q    vss vss vddd vddd data7 sky130_fd_sc_hd__buf_2
xout_q6    q6_q    vss vss vddd vddd data6 sky130_fd_sc_hd__buf_2
xout_q5    q5_q    vss vss vddd vddd data5 sky130_fd_sc_hd__buf_2
xout_q4    q4_q    vss vss vddd vddd data4 sky130_fd_sc_hd__buf_2
xout_q3    q3_q    vss vss vddd vddd data3 sky130_fd_sc_hd__buf_2
xout_q2    q2_q    vss vss vddd vddd data2 sky130_fd_sc_hd__buf_2
xout_q1    q1_q    vss vss vddd vddd data1 sky130_fd_sc_hd__buf_2
xout_q0    q0_q    vss vss vddd vddd data0 sky130_fd_sc_hd__buf_2
xout_valid valid_q vss vss vddd vddd valid sky130_fd_sc_hd__buf_2

.ends sar_adc
