* encoder for co-simulation: rtl/encoder.sv run by Icarus inside ngspice between kit cells,
* with the gate netlist's name and ports. The deck sets encoder_delay, the RTL's
* clock-to-output delay (Design notes, Encoder co-simulation)
.include $ROOT/spice/encoder_bridges.spice

* ngspice lowers trtol to 1 with XSPICE devices, which slows the whole loop, and the mixed
* operating point alternates between the analog and event solutions and fails
.options xtrtol=7 noopalter

.subckt encoder vddd vssd clk rst_n therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5 therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2

* input loads: kit cells without stacked devices, whose pin capacitance in the typical
* Liberty matches what the synthesized netlist hangs on each net (a flip-flop's D pin
* becomes the input of a delay cell, the same pair of 0.42 um devices)
* clk, one inv_1 as in the gate netlist (2.87 fF)
xlclk lclk clk vddd vssd sg13g2_inv_1
* rst_n, 77.2 fF for fifteen RESET_B pins (76.3 fF)
xlrst0 lrst0 rst_n vddd vssd sg13g2_inv_16
xlrst1 lrst1 rst_n vddd vssd sg13g2_inv_8
xlrst2 lrst2 rst_n vddd vssd sg13g2_inv_4
* therm_raw_0, 11.4 fF for 11.5 fF
xlraw0a lraw0a therm_raw_0 vddd vssd sg13g2_inv_2
xlraw0b lraw0b therm_raw_0 vddd vssd sg13g2_inv_1
xlraw0c lraw0c therm_raw_0 vddd vssd sg13g2_inv_1
* therm_raw_1, 11.2 fF for 11.0 fF
xlraw1a lraw1a therm_raw_1 vddd vssd sg13g2_inv_4
* therm_raw_2, one inv_1 as in the gate netlist (2.87 fF)
xlraw2a lraw2a therm_raw_2 vddd vssd sg13g2_inv_1
* therm_raw_3 to 5, 10.0 fF each for 9.9 to 10.1 fF
xlraw3a lraw3a therm_raw_3 vddd vssd sg13g2_inv_2
xlraw3b lraw3b therm_raw_3 vddd vssd sg13g2_inv_1
xlraw3c lraw3c therm_raw_3 vddd vssd sg13g2_dlygate4sd1_1
xlraw4a lraw4a therm_raw_4 vddd vssd sg13g2_inv_2
xlraw4b lraw4b therm_raw_4 vddd vssd sg13g2_inv_1
xlraw4c lraw4c therm_raw_4 vddd vssd sg13g2_dlygate4sd1_1
xlraw5a lraw5a therm_raw_5 vddd vssd sg13g2_inv_2
xlraw5b lraw5b therm_raw_5 vddd vssd sg13g2_inv_1
xlraw5c lraw5c therm_raw_5 vddd vssd sg13g2_dlygate4sd1_1

* bridges and the RTL, each list mapped to a vector MSB first
ain [clk rst_n therm_raw_5 therm_raw_4 therm_raw_3 therm_raw_2 therm_raw_1 therm_raw_0]
+ [d_clk d_rst_n d_raw_5 d_raw_4 d_raw_3 d_raw_2 d_raw_1 d_raw_0] encoder_in
artl [d_clk d_rst_n d_raw_5 d_raw_4 d_raw_3 d_raw_2 d_raw_1 d_raw_0]
+ [d_therm_5 d_therm_4 d_therm_3 d_therm_2 d_therm_1 d_therm_0 d_up_2 d_up_1 d_up_0
+ d_dn_2 d_dn_1 d_dn_0 d_park_n_2 d_park_n_1 d_park_n_0] encoder_rtl
aout [d_therm_5 d_therm_4 d_therm_3 d_therm_2 d_therm_1 d_therm_0 d_up_2 d_up_1 d_up_0
+ d_dn_2 d_dn_1 d_dn_0 d_park_n_2 d_park_n_1 d_park_n_0]
+ [b_therm_5 b_therm_4 b_therm_3 b_therm_2 b_therm_1 b_therm_0 b_up_2 b_up_1 b_up_0
+ b_dn_2 b_dn_1 b_dn_0 b_park_n_2 b_park_n_1 b_park_n_0] encoder_out

.model encoder_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"]
+ delay={encoder_delay})

* output cells, with the drive of the gate netlist's inv_1 and flip-flop output stage
xot0 therm_0 b_therm_0 vddd vssd sg13g2_buf_1
xot1 therm_1 b_therm_1 vddd vssd sg13g2_buf_1
xot2 therm_2 b_therm_2 vddd vssd sg13g2_buf_1
xot3 therm_3 b_therm_3 vddd vssd sg13g2_buf_1
xot4 therm_4 b_therm_4 vddd vssd sg13g2_buf_1
xot5 therm_5 b_therm_5 vddd vssd sg13g2_buf_1
xou0 up_0 b_up_0 vddd vssd sg13g2_buf_1
xou1 up_1 b_up_1 vddd vssd sg13g2_buf_1
xou2 up_2 b_up_2 vddd vssd sg13g2_buf_1
xod0 dn_0 b_dn_0 vddd vssd sg13g2_buf_1
xod1 dn_1 b_dn_1 vddd vssd sg13g2_buf_1
xod2 dn_2 b_dn_2 vddd vssd sg13g2_buf_1
xop0 park_0 b_park_n_0 vddd vssd sg13g2_inv_1
xop1 park_1 b_park_n_1 vddd vssd sg13g2_inv_1
xop2 park_2 b_park_n_2 vddd vssd sg13g2_inv_1
.ends encoder
