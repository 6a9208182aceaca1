cacfilteradc OTA1 and OTA2 loops with the outputs at vcm +- 0.25 V per side (DR-7)
.include $ROOT/benches/ota_fixture.spice

.control
set num_threads=1

* operating point by pseudo-transient, as Newton fails at ss_1v08_m40c (Design notes, OTA)
optran 0 0 0 10n 10u 0
set wr_singlescale
set wr_vecnames

alter rdc1p = 1meg
alter rdc1n = 1meg
* OTA1 at vcm +- 0.25 V per side; the 1 kOhm holds OTA2's summing node against Rin2's current
alter rdc2p = 1k
alter rdc2n = 1k
alter vdc1p dc = 0.25
alter vdc1n dc = -0.25
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
alter @vz1n[acphase] = 180
ac dec 20 1 10g
let vx = v(v1p) - v(v1n)
let vy = v(y1p) - v(y1n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
let gain = (v(y1n) - v(y1p)) / (v(s1p) - v(s1n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota1_dm_v_swing.txt tv_re tv_im gain_re gain_im
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @vz1n[acphase] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
alter @iz1n[acphase] = 180
ac dec 20 1 10g
let iy = -(i(vz1p) - i(vz1n))
let ix = iy + 1
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ota1_dm_i_swing.txt ti_re ti_im
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @iz1n[acphase] = 0
op
let v1_swing = v(v1p) - v(v1n)
print v1_swing

* OTA2 at vcm +- 0.25 V per side with OTA1 at rest
alter rdc2p = 1meg
alter rdc2n = 1meg
alter vdc1p dc = 0
alter vdc1n dc = 0
alter vdc2p dc = 0.25
alter vdc2n dc = -0.25
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
alter @vz2n[acphase] = 180
ac dec 20 1 10g
let vx = v(v2p) - v(v2n)
let vy = v(y2p) - v(y2n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
let gain = (v(y2n) - v(y2p)) / (v(s2p) - v(s2n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota2_dm_v_swing.txt tv_re tv_im gain_re gain_im
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @vz2n[acphase] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
alter @iz2n[acphase] = 180
ac dec 20 1 10g
let iy = -(i(vz2p) - i(vz2n))
let ix = iy + 1
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ota2_dm_i_swing.txt ti_re ti_im
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @iz2n[acphase] = 0
op
let v2_swing = v(v2p) - v(v2n)
print v2_swing
.endc
.end
