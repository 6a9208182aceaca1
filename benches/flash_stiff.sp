cacfilteradc flash thresholds from a clocked ramp on stiff tap sources, for the kickback comparison

.param period=31.25n
.param cmshift=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0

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

* ideal taps at the nominal ladder voltages in place of the ladder
vrp3 rp3 0 {0.55*vdd+0.150}
vrp2 rp2 0 {0.55*vdd+0.090}
vrp1 rp1 0 {0.55*vdd+0.030}
vrn1 rn1 0 {0.55*vdd-0.030}
vrn2 rn2 0 {0.55*vdd-0.090}
vrn3 rn3 0 {0.55*vdd-0.150}
xcmp5 vdda vssa clk v2p v2n rp3 rn3 q5 qb5 comparator
xcmp4 vdda vssa clk v2p v2n rp2 rn2 q4 qb4 comparator
xcmp3 vdda vssa clk v2p v2n rp1 rn1 q3 qb3 comparator
xcmp2 vdda vssa clk v2p v2n rn1 rp1 q2 qb2 comparator
xcmp1 vdda vssa clk v2p v2n rn2 rp2 q1 qb1 comparator
xcmp0 vdda vssa clk v2p v2n rn3 rp3 q0 qb0 comparator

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
+ v(rp3) v(rp2) v(rp1) v(rn1) v(rn2) v(rn3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "tap volts" > flash_taps.txt
foreach tap rp3 rp2 rp1 rn1 rn2 rn3
  let level = v($tap)
  echo "$tap $&level" >> flash_taps.txt
end
tran 3.90625n 9.375u 0 0.5n
let vin = v(rampp) - v(rampn)
linearize vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
wrdata flash_ramp.txt vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
.end
