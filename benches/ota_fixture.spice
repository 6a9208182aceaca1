* loops of both integrators broken at the OTA outputs, around the static core with
* its clock stopped; the decks ota_loop and ota_swing set the runs
.include $ROOT/benches/static_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
ibias vdda ibias 10u

* mixer source
rsp inp mid 1k
rsn inn mid 1k
csp inp mid 400f
csn inn mid 400f

* main DAC parked
xcore inp inn s1p s1n v1p v1n y1p y1n s2p s2n v2p v2n y2p y2n ibias vdda vssa vddd
+ vssa vssa vddd vddd vddd vssa static_core

* each loop broken at its OTA's output pins y: series sources to the loaded side v,
* current injection on v
vz1p v1p y1p dc 0 ac 0
vz1n v1n y1n dc 0 ac 0
iz1p 0 v1p dc 0 ac 0
iz1n 0 v1n dc 0 ac 0
vz2p v2p y2p dc 0 ac 0
vz2n v2n y2n dc 0 ac 0
iz2p 0 v2p dc 0 ac 0
iz2n 0 v2n dc 0 ac 0

* the integrators have no DC feedback of their own: a noiseless 1 GOhm across each
* capacitor sets the operating point and leaves the loop gain band-pass; for the
* runs at full swing it drops to 1 MOhm and its source sets the output
rdc1p v1p d1p 1g noisy=0
rdc1n v1n d1n 1g noisy=0
rdc2p v2p d2p 1g noisy=0
rdc2n v2n d2n 1g noisy=0
vdc1p d1p s1p dc 0
vdc1n d1n s1n dc 0
vdc2p d2p s2p dc 0
vdc2n d2n s2n dc 0

.include $ROOT/benches/static_guess.spice

