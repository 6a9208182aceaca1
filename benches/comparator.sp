cacfilteradc comparator: clock edge to a full-swing output edge at the smallest input step
.param period=31.25n
.param step=100u typical=30m
.param level=60m start=-5m toggle=0
.csparam smallest={step}
.csparam usual={typical}
.csparam supply={vdd}

* the comparator has a supply of its own for its power
vdda vdda 0 {vdd}
vcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0
ibias vdda ibias 10u
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias
xvcm vdda vssa vcm vcm
xladder vdda vssa ib_ladder vcm rp3 rp2 rp1 rn1 rn2 rn3 ladder

* v2 sits at level + start for three decisions and steps to level 1 ns after the
* third edge. The comparator remembers its last decision by about 2 mV, so start
* is well beyond that, and the bisection and the smallest step keep the same start
* so that the input left over from the step at the fourth edge is the same in both.
* 2 kOhm per side stands for OTA2's output
vcmb cmb 0 {0.55*vdd}
vinp v2a cmb pwl(0 {(level+start)/2} {3.5*period+1n} {(level+start)/2} {3.5*period+1.1n} {level/2})
vinn cmb v2b pwl(0 {(level+start)/2} {3.5*period+1n} {(level+start)/2} {3.5*period+1.1n} {level/2})

* for the power run, a square wave that changes the decision at every edge
vtogglep v2src v2a pulse({-toggle/2} {toggle/2} 1n 100p 100p {period-100p} {2*period})
vtogglen v2b v2srn pulse({-toggle/2} {toggle/2} 1n 100p 100p {period-100p} {2*period})
rsp v2src v2p 2k
rsn v2srn v2n 2k
cwp v2p 0 50f
cwn v2n 0 50f

* clock through two kit inverters and the top level's comparator clock buffer
vclk clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2-100p} {period})
xinv1 clk_b clk_src vddd vssd sg13g2_inv_1
xinv2 clk clk_b vddd vssd sg13g2_inv_4
xclkcmp clk_cmp clk vddd vssd sg13g2_buf_4

* the +60 mV comparator, loaded as therm_raw_3 is in the encoder
xdut vddcmp vssa clk_cmp v2p v2n rp1 rn1 q qb comparator
xnand nand_out q vddd vddd vssd sg13g2_nand2_1
xxnor xnor_out q vddd vddd vssd sg13g2_xnor2_1
xff ff_out clk_b q vddd vddd vssd sg13g2_dfrbpq_1

* microvolt steps need tolerances well below the default reltol of 1e-3
.options method=gear klu chgtol=1e-16 reltol=1e-5
.save v(q) v(clk_cmp) i(vcmp) v(rp1) v(rn1)

.control
set num_threads=1

* results outlive each run's plot in the constants plot
setplot const
let tap = 0
let lower = 0
let upper = 0
let middle = 0
let count = 0
let threshold_up = 0
let threshold_down = 0
let rise_smallest = 0
let fall_smallest = 0
let rise_usual = 0
let fall_usual = 0
let power_uw = 0
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
let level_up = 0
let level_down = 0
let offset = 0

op
let tap = v(rp1) - v(rn1)

* threshold from each side by bisection on the fourth edge
foreach side 1 -1
  let lower = tap - 20m
  let upper = tap + 20m
  let count = 0
  let offset = -5m * $side
  alterparam start=$&offset
  while count < 15
    let middle = (lower + upper) / 2
    alterparam level=$&middle
    reset
    tran 0.1n 170n 0 0.5n
    meas tran decided find v(q) at=168n
    if decided > half
      let upper = middle
    else
      let lower = middle
    end
    let count = count + 1
  end
  if $side > 0
    let threshold_up = (lower + upper) / 2
  else
    let threshold_down = (lower + upper) / 2
  end
end
let threshold_mv = (threshold_up + threshold_down) / 2 * 1e3
let hysteresis_mv = (threshold_up - threshold_down) * 1e3
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* clock edge at the comparator to 90 % (rising) or 10 % (falling) of the supply;
* the smallest step keeps the bisection's input history, so that its threshold
* holds, and the typical step comes from the same distance on the other side
foreach size smallest usual
  let level_up = threshold_up + $size
  let level_down = threshold_down - $size
  let offset = -5m
  if $size > 5m
    let offset = -2 * $size
  end
  alterparam start=$&offset
  alterparam level=$&level_up
  reset
  tran 0.1n 170n 0 0.5n
  meas tran rising trig v(clk_cmp) val=$&half td=120n rise=1 targ v(q) val=$&high td=120n rise=1
  let rise_$size = rising
  let offset = -offset
  alterparam start=$&offset
  alterparam level=$&level_down
  reset
  tran 0.1n 170n 0 0.5n
  meas tran falling trig v(clk_cmp) val=$&half td=120n rise=1 targ v(q) val=$&low td=120n fall=1
  let fall_$size = falling
end
let delay_ns = max(rise_smallest, fall_smallest) * 1e9
let typical_delay_ns = max(rise_usual, fall_usual) * 1e9
echo "delay_ns = $&delay_ns"
echo "typical_delay_ns = $&typical_delay_ns"

* power with the decision changing at every edge, 30 mV either side of the tap
alterparam start=0
alterparam level=$&tap
alterparam toggle=30m
reset
tran 0.1n 330n 0 0.5n
meas tran charge integ i(vcmp) from=80n to=330n
let power_uw = -charge * supply / 250n * 1e6
echo "power_uw = $&power_uw"
.endc
.end
