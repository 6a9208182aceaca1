cacfilteradc main DAC gate-line loops broken at each line by double injection, every cell parked
* the core, its loop amplifiers and the bias block, joined here so that each line can be broken
.include $ROOT/build/xschem/dac_bias.spice
.include $ROOT/build/xschem/bias.spice

* supplies and bias
vdda vdda 0 {vdd}
vhigh high 0 {vddd}
vssa vssa 0 0
ibias vdda ibias 10u
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias

* outputs and park node held at vcm
voutp outp 0 {0.55*vdd}
voutn outn 0 {0.55*vdd}
vpark vpark 0 {0.55*vdd}

* every cell parked: only the park switches conduct
xcore vdda vssa ib_dac outp outn vpark 0 0 0 0 0 0 high high high
+ high high high high high high 0 0 0 vbp_line vbn_line loop_p loop_n dac_core
xloops vdda vssa ib_dac vpark vbp_amp vbn_amp loop_p loop_n dac_bias

* breaks: the line side is x, the amplifier side y
vzp vbp_line vbp_amp dc 0 ac 0
izp 0 vbp_line dc 0 ac 0
vzn vbn_line vbn_amp dc 0 ac 0
izn 0 vbn_line dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source line
alter @vzp[acmag] = 1
ac dec 20 1 1g
let tv = -v(vbp_amp) / v(vbp_line)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata source_loop_v.txt tv_re tv_im
alter @vzp[acmag] = 0
alter @izp[acmag] = 1
ac dec 20 1 1g
let iy = -i(vzp)
let ix = iy + 1
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata source_loop_i.txt ti_re ti_im
alter @izp[acmag] = 0

* sink line
alter @vzn[acmag] = 1
ac dec 20 1 1g
let tv = -v(vbn_amp) / v(vbn_line)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata sink_loop_v.txt tv_re tv_im
alter @vzn[acmag] = 0
alter @izn[acmag] = 1
ac dec 20 1 1g
let iy = -i(vzn)
let ix = iy + 1
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata sink_loop_i.txt ti_re ti_im
.endc
.end
