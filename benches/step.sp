cacfilteradc DC step: polarity of both integrators and the mean code (the deck's input_dc, +20 or -20 uA)
.param tone_peak=0 tone_hz=100k input_dc=20u source_r=1k
.include $ROOT/benches/loop_fixture.spice

* encoder as its gate netlist, in reset from the operating point
.include $ROOT/build/encoder/encoder.spice
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddd})

.save v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)

.control
set num_threads=1

* operating point by a pseudo-transient of 1 ns steps, because gmin and source
* stepping with KLU fail at some corners (Design notes, Benches)
optran 0 0 0 1n 1u 0
set wr_singlescale
set wr_vecnames
tran 3.90625n 4u 0 0.5n
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_mean avg v1 from=2u to=4u
meas tran v2_mean avg v2 from=2u to=4u
linearize v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
wrdata step.txt v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
.endc
.end
