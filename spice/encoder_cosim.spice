* encoder for co-simulation: rtl/encoder.sv run by Icarus inside ngspice between kit cells,
* with the gate netlist's name and ports. The deck sets encoder_delay, the RTL's
* clock-to-output delay (Design notes, Encoder co-simulation)
.include $ROOT/spice/encoder_bridges.spice
.include $ROOT/spice/encoder_load.spice

* ngspice lowers trtol to 1 with XSPICE devices, which slows the whole loop, and the mixed
* operating point alternates between the analog and event solutions and fails
.options xtrtol=7 noopalter

.subckt encoder vddd vssd clk rst_n therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5 therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2

* input load of the synthesized netlist
xload vddd vssd clk rst_n therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5 encoder_load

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
