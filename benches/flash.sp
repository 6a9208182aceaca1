cacfilteradc flash thresholds from a clocked ramp on the real ladder
.include $ROOT/spice/flash.spice

.param period=31.25n
.param cmshift=0

* supplies, bias and vcm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0
ibias vdda ibias 10u
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias
xvcm vdda vssa vcm vcm

* differential ramp through six windows of +-44 mV around the nominal thresholds,
* 2 mV per clock, with six clocks of settling after each step up; 2 kOhm per side
* stands for OTA2's output and its wiring. Thresholds are read against the ramp
* sources, because the comparators' kickback leaves v2 itself not monotonic.
vcmb cmb 0 {0.55*vdd+cmshift}
vrampp rampp cmb pwl(0 -0.172 187.5n -0.172 1562.5n -0.128 1563.5n -0.112 1750n -0.112 3125n -0.068
+ 3126n -0.052 3312.5n -0.052 4687.5n -0.008 4688.5n 0.008 4875n 0.008 6250n 0.052 6251n 0.068
+ 6437.5n 0.068 7812.5n 0.112 7813.5n 0.128 8000n 0.128 9375n 0.172)
vrampn cmb rampn pwl(0 -0.172 187.5n -0.172 1562.5n -0.128 1563.5n -0.112 1750n -0.112 3125n -0.068
+ 3126n -0.052 3312.5n -0.052 4687.5n -0.008 4688.5n 0.008 4875n 0.008 6250n 0.052 6251n 0.068
+ 6437.5n 0.068 7812.5n 0.112 7813.5n 0.128 8000n 0.128 9375n 0.172)
rsp rampp v2p 2k
rsn rampn v2n 2k
cwp v2p 0 50f
cwn v2n 0 50f

* clock through two kit inverters: rising edges at (n + 1/2) periods
vclk clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2-100p} {period})
xinv1 clk_b clk_src vddd vssd sg13g2_inv_1
xinv2 clk clk_b vddd vssd sg13g2_inv_4

xflash v2p v2n clk q0 q1 q2 q3 q4 q5 vcm ib_ladder vdda vssa flash

* each decision drives a flip-flop input
xff0 nc0 clk_b q0 vddd vddd vssd sg13g2_dfrbpq_1
xff1 nc1 clk_b q1 vddd vddd vssd sg13g2_dfrbpq_1
xff2 nc2 clk_b q2 vddd vddd vssd sg13g2_dfrbpq_1
xff3 nc3 clk_b q3 vddd vddd vssd sg13g2_dfrbpq_1
xff4 nc4 clk_b q4 vddd vddd vssd sg13g2_dfrbpq_1
xff5 nc5 clk_b q5 vddd vddd vssd sg13g2_dfrbpq_1

* gear with a 0.5 ns maximum step, as in the whole-loop decks (Design notes, Benches)
.options method=gear klu
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(rampp) v(rampn)
+ v(xflash.rp3) v(xflash.rp2) v(xflash.rp1) v(xflash.rn1) v(xflash.rn2) v(xflash.rn3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "tap volts" > flash_taps.txt
foreach tap rp3 rp2 rp1 rn1 rn2 rn3
  let level = v(xflash.$tap)
  echo "$tap $&level" >> flash_taps.txt
end
tran 3.90625n 9.375u 0 0.5n
let vin = v(rampp) - v(rampn)
linearize vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
wrdata flash_ramp.txt vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
.end
