cacfilteradc start-up from a supply ramp with every node at zero
.include $ROOT/spice/cacfilteradc.spice
.include $ROOT/build/encoder/encoder.spice

* supplies, bias and the outside ibias source ramp up together from zero
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vssa vssa 0 0
vssd vssd 0 0
ibias vdda ibias pwl(0 0 1u 10u)

* idle mixer
rsp inp mid 1k
rsn inn mid 1k
csp inp mid 400f
csn inn mid 400f

* the clock is held low and the encoder in reset until the supply has settled,
* so every DAC cell is parked
vclk clk_src 0 0
xinv1 clk_b clk_src vddd vssd sg13g2_inv_1
xinv2 clk clk_b vddd vssd sg13g2_inv_4
vrst rst_n 0 0

xdut inp inn ibias clk rst_n therm_0 therm_1 therm_2 therm_3 therm_4 therm_5
+ up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2 vdda vssa vddd vssd cacfilteradc

.options method=gear
.save v(xdut.xbias.pgate) v(xdut.vbp) v(xdut.vbn) v(inp) v(inn)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 2 ns maximum step: with the default 3.9 ns the run stopped with "timestep too
* small" at 0.406 us at ff_1v32_m40c, during the supply ramp (Design notes,
* Benches)
tran 3.90625n 8u 0 2n uic
let bias_gate = v(xdut.xbias.pgate)
let dac_source_gate = v(xdut.vbp)
let dac_sink_gate = v(xdut.vbn)
let x_cm = (v(inp) + v(inn)) / 2
let v1_cm = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v2_cm = (v(xdut.v2p) + v(xdut.v2n)) / 2
linearize bias_gate dac_source_gate dac_sink_gate x_cm v1_cm v2_cm
wrdata startup_waves.txt bias_gate dac_source_gate dac_sink_gate x_cm v1_cm v2_cm
.endc
.end
