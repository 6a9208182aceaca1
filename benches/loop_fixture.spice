* testbench around the whole converter: supplies, the mixer source, the clock and
* the converter; the deck sets tone_peak, tone_hz, input_dc and source_r, and includes
* an encoder view with its reset source
.include $ROOT/spice/cacfilteradc.spice

.param period=31.25n
.csparam supply_a={vdd}
.csparam supply_d={vddd}

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0
ibias vdda ibias 10u

* mixer: source_r || 400 fF per side to a floating midpoint
iin inn inp dc {input_dc} sin({input_dc} {tone_peak} {tone_hz} 0 0 0)
rsp inp mid {source_r}
rsn inn mid {source_r}
csp inp mid 400f
csn inn mid 400f

* clock through two kit inverters, falling edges at whole periods
vclk clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2-100p} {period})
xinv1 clk_b clk_src vddd vssd sg13g2_inv_1
xinv2 clk clk_b vddd vssd sg13g2_inv_4

xdut inp inn ibias clk rst_n therm_0 therm_1 therm_2 therm_3 therm_4 therm_5
+ up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2 vdda vssa vddd vssd cacfilteradc

* encoder outputs see a pad-side load
cload0 therm_0 0 20f
cload1 therm_1 0 20f
cload2 therm_2 0 20f
cload3 therm_3 0 20f
cload4 therm_4 0 20f
cload5 therm_5 0 20f

* starting guesses for the operating point, which otherwise needs source stepping;
* vcm has none, as the buffer drives it (Design notes, OTA)
.nodeset v(xdut.vbp)={vdd-0.68} v(xdut.vbn)=0.54
+ v(inp)={0.55*vdd} v(inn)={0.55*vdd} v(xdut.s1p)={0.55*vdd} v(xdut.s1n)={0.55*vdd}
+ v(xdut.v1p)={0.55*vdd} v(xdut.v1n)={0.55*vdd} v(xdut.s2p)={0.55*vdd} v(xdut.s2n)={0.55*vdd}
+ v(xdut.v2p)={0.55*vdd} v(xdut.v2n)={0.55*vdd}

* no guesses for the flash latches or the encoder: with them, the operating point
* failed at tt_1v20_25c and ss_1v08_125c (Design notes, Benches)

* integration: a Newton step that diverges leaves NaN in the solution that the
* kit's OSDI devices restart from, so no smaller step converges and the run stops
* with "timestep too small". Such steps come at clock edges, when ngspice loses the
* breakpoint at the end of an edge and takes the edge in one step of a tenth of the
* maximum step. Each tran line gives a 0.5 ns maximum step, which keeps that step
* at 50 ps. Gear integration does not ring at the edges, and KLU halves the CPU
* time (Design notes, Benches).
.options method=gear klu
