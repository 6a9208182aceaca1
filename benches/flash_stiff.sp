cacfilteradc flash thresholds from clocked ramps on stiff tap sources, for the kickback comparison
.include $ROOT/spice/encoder_load.spice

.param period=31.25n
.param cmshift=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0

* differential input, 2 kOhm per side for OTA2's output and its wiring. The
* control section writes both waveforms once the taps are known. Thresholds are
* read against these sources, because the comparators' kickback leaves v2
* itself not monotonic.
vcmb cmb 0 {0.55*vdd+cmshift}
vrampp rampp cmb pwl(0 0 1n 0)
vrampn cmb rampn pwl(0 0 1n 0)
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

* the decisions carry the encoder's input load; clk_b carries the six clock inputs
* of the flip-flops that stood there before (Design notes, Flash)
xload vddd vssd clk_b vddd q0 q1 q2 q3 q4 q5 encoder_load
xclock0 nclock0 clk_b vddd vssd sg13g2_inv_1
xclock1 nclock1 clk_b vddd vssd sg13g2_inv_1
xclock2 nclock2 clk_b vddd vssd sg13g2_inv_1
xclock3 nclock3 clk_b vddd vssd sg13g2_inv_1
xclock4 nclock4 clk_b vddd vssd sg13g2_inv_1
xclock5 nclock5 clk_b vddd vssd sg13g2_inv_1

* gear with a 0.5 ns maximum step, as in the whole-loop decks (Design notes, Benches)
.options method=gear klu
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(rampp) v(rampn) v(vdda)
+ v(rp3) v(rp2) v(rp1) v(rn1) v(rn2) v(rn3)

* two runs from the operating point. The first steps through six levels 10 mV
* apart across +-25 mV of each comparator's own tap difference, a level a clock,
* and brackets each threshold. The second ramps at 2 mV a clock through each
* bracket, widened by 4 mV below and 6 mV above, and the post script reads only
* the second. A threshold beyond the outer levels gets a 10 mV bracket past
* them, so the ramps reach at least 39 mV either side of the tap, and a
* threshold outside its ramp fails the post script.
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
let ideal = vector(6)
let ideal[0] = v(rn3) - v(rp3)
let ideal[1] = v(rn2) - v(rp2)
let ideal[2] = v(rn1) - v(rp1)
let ideal[3] = v(rp1) - v(rn1)
let ideal[4] = v(rp2) - v(rn2)
let ideal[5] = v(rp3) - v(rn3)
let half = 0.5 * v(vdda)
setplot const
let ideal = op1.ideal
let half = op1.half
let period = 31.25e-9
let edge = 1e-9

* coarse levels: comparator k's level j is decided at the rising edge of clock
* 2 + 7 k + j. The clock before each comparator's first level holds that level,
* and so do the first two clocks.
let levels = 6
let spacing = 0.010
let lead = 2
let clocks = lead + 6 * (levels + 1) - 1
let staircase = vector(clocks)
let n = 0
while n < clocks
  let k = 0
  let j = 0
  if n >= lead
    let k = floor((n - lead + 1) / (levels + 1))
    let j = n - lead - k * (levels + 1)
  end
  if j < 0
    let j = 0
  end
  let staircase[n] = ideal[k] + (j - (levels - 1) / 2) * spacing
  let n = n + 1
end

* each level starts a quarter period after the decision before it is taken, so
* it settles through the gate filters for three quarters of a period
let shape = vector(4 * clocks - 2)
let shape[0] = 0
let shape[1] = staircase[0] / 2
let n = 1
while n < clocks
  let shape[4 * n - 2] = (n - 0.25) * period
  let shape[4 * n - 1] = staircase[n - 1] / 2
  let shape[4 * n] = (n - 0.25) * period + edge
  let shape[4 * n + 1] = staircase[n] / 2
  let n = n + 1
end
alter @vrampp[pwl] = shape
alter @vrampn[pwl] = shape

* each run ends just after its last decision is read
let stop = (clocks + 0.4375) * period
tran 3.90625n $&stop 0 0.5n
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
setplot const
let below = vector(6)
foreach k 0 1 2 3 4 5
  let last = -1
  let j = 0
  while j < levels
    let n = lead + $k * (levels + 1) + j
    if tran2.v(q$k)[8 * n + 11] < half
      let last = j
    end
    let j = j + 1
  end
  let lower = ideal[$k] + (last - (levels - 1) / 2) * spacing
  let upper = lower + spacing
  let below[$k] = lower
  echo "coarse bracket of comparator $k: $&lower to $&upper V"
end

* fine ramps of twelve clocks at 2 mV a clock, each from the odd millivolt at or
* below its bracket less 4 mV, so that every decision falls on an odd millivolt
* and every threshold on an even one. One clock holds the start after each jump.
* Near its threshold a comparator can decide high, low and high again over
* 4 mV, so each ramp ends at least 6 mV above its bracket (Design notes, Flash).
let ramp = 12
let settle = 1
let start = 2
let fine = start + 6 * ramp + 5 * settle
echo "comparator first last" > flash_windows.txt
let shape = vector(6 * 6)
let k = 0
while k < 6
  let millivolts = (below[k] - 0.004) * 1000
  let first = 2 * floor((millivolts - 1) / 2) + 1
  let base = (first - 1) / 1000
  let begin = start + k * (ramp + settle)
  let shape[6 * k] = (begin - settle) * period + edge
  let shape[6 * k + 1] = base / 2
  let shape[6 * k + 2] = begin * period
  let shape[6 * k + 3] = base / 2
  let shape[6 * k + 4] = (begin + ramp) * period
  let shape[6 * k + 5] = (base + ramp * 0.002) / 2
  let last = begin + ramp - 1
  echo "$&k $&begin $&last" >> flash_windows.txt
  let k = k + 1
end
let shape[0] = 0
alter @vrampp[pwl] = shape
alter @vrampn[pwl] = shape
let stop = (fine + 0.4375) * period
tran 3.90625n $&stop 0 0.5n
let vin = v(rampp) - v(rampn)
linearize vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
wrdata flash_ramp.txt vin v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
.end
