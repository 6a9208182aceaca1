cacfilteradc integrator loops: OTA1 and OTA2 loop gains by double injection
.include $ROOT/benches/ota_fixture.spice

.control
set num_threads=1

* operating point by a 10 us pseudo-transient of 10 ns steps: Newton, gmin and
* source stepping fail on the whole core at ss_1v08_m40c, and a shorter one ends
* inside the start-up (Design notes, OTA)
optran 0 0 0 10n 10u 0
set wr_singlescale
set wr_vecnames

* loop gains, both loops band-pass
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
alter @vz1n[acphase] = 180
ac dec 20 1 10g
let vx = v(v1p) - v(v1n)
let vy = v(y1p) - v(y1n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata ota1_dm_v.txt tv_re tv_im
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
wrdata ota1_dm_i.txt ti_re ti_im
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @iz1n[acphase] = 0
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
ac dec 20 1 10g
let vx = v(v1p) + v(v1n)
let vy = v(y1p) + v(y1n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata ota1_cm_v.txt tv_re tv_im
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
ac dec 20 1 10g
let iy = -(i(vz1p) + i(vz1n))
let ix = iy + 2
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ota1_cm_i.txt ti_re ti_im
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
alter @vz2n[acphase] = 180
ac dec 20 1 10g
let vx = v(v2p) - v(v2n)
let vy = v(y2p) - v(y2n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata ota2_dm_v.txt tv_re tv_im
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
wrdata ota2_dm_i.txt ti_re ti_im
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @iz2n[acphase] = 0
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
ac dec 20 1 10g
let vx = v(v2p) + v(v2n)
let vy = v(y2p) + v(y2n)
let tv = -vy / vx
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata ota2_cm_v.txt tv_re tv_im
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
ac dec 20 1 10g
let iy = -(i(vz2p) + i(vz2n))
let ix = iy + 2
let ti = -iy / ix
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ota2_cm_i.txt ti_re ti_im
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0

* each OTA's own gain at 1 Hz with its loads, the inner summing node held by OTA2
alter rdc1p = 1meg
alter rdc1n = 1meg
alter rdc2p = 1meg
alter rdc2n = 1meg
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
wrdata ota1_gain.txt tv_re tv_im gain_re gain_im
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @vz1n[acphase] = 0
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
wrdata ota2_gain.txt tv_re tv_im gain_re gain_im
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @vz2n[acphase] = 0

.endc
.end
