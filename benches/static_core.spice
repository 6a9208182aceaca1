* the analog core with its clock stopped, for the ac, noise and DC benches; y are the
* OTAs' driver pins, which the bench ties to v. The main DAC's three cells share the
* static gate levels on the six g ports; DAC2 is parked.
.include $ROOT/spice/rauch.spice
.include $ROOT/spice/inner.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/dac.spice

.subckt static_core inp inn s1p s1n v1p v1n y1p y1n s2p s2n v2p v2n y2p y2n ibias vdda vssa vddd
+ g_upn g_dnn g_pkn g_upp g_dnp g_pkp
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias
xvcm vdda vssa vcm vcm

xrauch inp inn s1p s1n v1p v1n y1n y1p vcm ib_ota1 vdda vssa rauch
xinner v1p v1n s2p s2n v2p v2n y2n y2p vcm ib_ota2 vdda vssa inner

* flash in reset with its clock held low
xflash v2p v2n vssa t0 t1 t2 t3 t4 t5 vcm ib_ladder vdda vssa flash

xdac vdda vssa ib_dac inp inn vcm g_upn g_upn g_upn g_dnn g_dnn g_dnn g_pkn g_pkn g_pkn
+ g_upp g_upp g_upp g_dnp g_dnp g_dnp g_pkp g_pkp g_pkp vbp vbn dac
xdac2 vdda vssa vbp vbn s2n s2p vcm vssa vssa vssa vssa vssa vssa vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vssa vssa vssa dac2
.ends static_core
