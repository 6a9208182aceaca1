cacfilteradc response at one tone frequency over 5 us after 2 us of settling, for f0 and Q against the source resistance
.param tone_peak=60u tone_hz=1.4meg input_dc=0 source_r=1k
.include $ROOT/benches/loop_fixture.spice

* encoder as its gate netlist, in reset from the operating point
.include $ROOT/build/encoder/encoder.spice
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddd})
.csparam tone_frequency={tone_hz}
.csparam tone_amplitude={tone_peak}

.save v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)

.control
set num_threads=1

* operating point by a pseudo-transient of 1 ns steps, because gmin and source
* stepping with KLU fail at some corners (Design notes, Benches)
optran 0 0 0 1n 1u 0
set wr_singlescale
set wr_vecnames
tran 3.90625n 7u 0 0.5n
echo "name value" > f0_tone.txt
echo "tone_hz $&tone_frequency" >> f0_tone.txt
echo "tone_peak $&tone_amplitude" >> f0_tone.txt
linearize v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
wrdata f0_therm.txt v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
.endc
.end
