cacfilteradc main DAC forced to codes -3, 0 and +3: common modes of x and of OTA1's input
.include $ROOT/benches/static_core.spice
.param code=0
.csparam ref={0.55*vdd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
ibias vdda ibias 10u

* the input current that the forced code balances, through the mixer source
iin inn inp dc {code*80u/3}
rsp inp mid 1k
rsn inn mid 1k
csp inp mid 400f
csn inn mid 400f

* the three cells share one state: up for code 3, down for code -3, parked for 0
vupn g_upn 0 {code > 0 ? vddd : 0}
vdnn g_dnn 0 {code < 0 ? vddd : 0}
vpkn g_pkn 0 {code == 0 ? vddd : 0}
vupp g_upp 0 {code > 0 ? 0 : vddd}
vdnp g_dnp 0 {code < 0 ? 0 : vddd}
vpkp g_pkp 0 {code == 0 ? 0 : vddd}

xcore inp inn s1p s1n v1p v1n v1p v1n s2p s2n v2p v2n v2p v2n ibias vdda vssa vddd
+ g_upn g_dnn g_pkn g_upp g_dnp g_pkp static_core

* 1 MOhm across each integrating capacitor holds the outputs against the small
* difference between the forced DAC current and the input
rdc1p v1p s1p 1meg
rdc1n v1n s1n 1meg
rdc2p v2p s2p 1meg
rdc2n v2n s2n 1meg

.include $ROOT/benches/static_guess.spice

.control
set num_threads=1

* operating point by pseudo-transient, as Newton fails at ss_1v08_m40c (Design notes, OTA)
optran 0 0 0 10n 10u 0
foreach state 1 2 3
  if $state = 1
    alterparam code=-3
    set name = m3
  end
  if $state = 2
    alterparam code=0
    set name = 0
  end
  if $state = 3
    alterparam code=3
    set name = p3
  end
  reset
  op
  let x_shift = ((v(inp) + v(inn)) / 2 - v(xcore.vcm)) * 1e3
  let input_shift = ((v(s1p) + v(s1n)) / 2 - v(xcore.vcm)) * 1e3
  let vcm_error = (v(xcore.vcm) - ref) * 1e3
  echo "x_cm_shift_mv_$name = $&x_shift"
  echo "ota1_input_cm_shift_mv_$name = $&input_shift"
  echo "vcm_error_mv_$name = $&vcm_error"
end
.endc
.end
