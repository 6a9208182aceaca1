* what the encoder's synthesized netlist loads its inputs with, in kit cells
.subckt encoder_load vddd vssd clk rst_n therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5

* kit cells without stacked devices, whose pin capacitance in the typical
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
.ends encoder_load
