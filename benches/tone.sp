cacfilteradc whole loop converting a 60 uA peak 100 kHz tone
.param tone_peak=60u tone_hz=100k input_dc=0 source_r=1k
.include $ROOT/benches/loop_fixture.spice

.save v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5) i(vdda) i(vddd)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.xrauch.xota1.tail)
+ v(xdut.xflash.rp3) v(xdut.xflash.rp2) v(xdut.xflash.rp1) v(xdut.xflash.rn1) v(xdut.xflash.rn2) v(xdut.xflash.rn3)

.control
set num_threads=1

* operating point by a pseudo-transient of 1 ns steps, because gmin and source
* stepping with KLU fail at some corners (Design notes, Benches)
optran 0 0 0 1n 1u 0
set wr_singlescale
set wr_vecnames
tran 3.90625n 12u 0 0.5n
meas tran charge_a integ i(vdda) from=2u to=12u
meas tran charge_d integ i(vddd) from=2u to=12u
let power_mw = -(charge_a * supply_a + charge_d * supply_d) / 10u * 1e3
print power_mw
let v1_swing = v(xdut.v1p) - v(xdut.v1n)
let v2_swing = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_peak max v1_swing from=2u to=12u
meas tran v2_peak max v2_swing from=2u to=12u
meas tran ota1_tail_vds min v(xdut.xrauch.xota1.tail) from=2u to=12u
let v2_diff = v(xdut.v2p) - v(xdut.v2n)
wrdata tone_v2.txt v2_diff
echo "tap volts" > tone_taps.txt
foreach tap rp3 rp2 rp1 rn1 rn2 rn3
  meas tran level avg v(xdut.xflash.$tap) from=2u to=12u
  echo "$tap $&level" >> tone_taps.txt
end
linearize v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
wrdata tone_therm.txt v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5)
.endc
.end
