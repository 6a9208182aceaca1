* cacfilteradc top level. The deck includes one view of the encoder: the gate netlist
* (build/encoder/encoder.spice) or the co-simulated RTL (spice/encoder_cosim.spice)
.include $ROOT/spice/rauch.spice
.include $ROOT/spice/inner.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/dac.spice

.subckt cacfilteradc inp inn ibias clk rst_n
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5
+ up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2
+ vdda vssa vddd vssd

* bias and references
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias
xvcm vdda vssa vcm vcm

* both integrators invert: i_d > 0 drives v1 negative and v2 positive
xrauch inp inn s1p s1n v1p v1n v1n v1p vcm ib_ota1 vdda vssa rauch
xinner v1p v1n s2p s2n v2p v2n v2n v2p vcm ib_ota2 vdda vssa inner

xflash v2p v2n clk_cmp therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5
+ vcm ib_ladder vdda vssa flash

* clock buffers
xclkcmp clk_cmp clk vddd vssd sg13g2_buf_4
xclkenc clk_enc clk vddd vssd sg13g2_buf_2

xenc vddd vssd clk_enc rst_n therm_raw_0 therm_raw_1 therm_raw_2 therm_raw_3 therm_raw_4 therm_raw_5
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 up_0 up_1 up_2 dn_0 dn_1 dn_2 park_0 park_1 park_2 encoder

* main DAC on x: code > 0 sinks from inp and sources into inn
xdrv0 vddd vssd up_0 dn_0 park_0 upn0 dnn0 pkn0 upp0 dnp0 pkp0 dac_driver
xdrv1 vddd vssd up_1 dn_1 park_1 upn1 dnn1 pkn1 upp1 dnp1 pkp1 dac_driver
xdrv2 vddd vssd up_2 dn_2 park_2 upn2 dnn2 pkn2 upp2 dnp2 pkp2 dac_driver
xdac vdda vssa ib_dac inp inn vcm upn0 upn1 upn2 dnn0 dnn1 dnn2 pkn0 pkn1 pkn2
+ upp0 upp1 upp2 dnp0 dnp1 dnp2 pkp0 pkp1 pkp2 vbp vbn dac

* DAC2 runs from the main DAC's gate lines; outputs crossed: code > 0 sources into s2p, the v1p side
xdrv20 vddd vssd up_0 dn_0 park_0 i2upn0 i2dnn0 i2pkn0 i2upp0 i2dnp0 i2pkp0 dac_driver
xdrv21 vddd vssd up_1 dn_1 park_1 i2upn1 i2dnn1 i2pkn1 i2upp1 i2dnp1 i2pkp1 dac_driver
xdrv22 vddd vssd up_2 dn_2 park_2 i2upn2 i2dnn2 i2pkn2 i2upp2 i2dnp2 i2pkp2 dac_driver
xdac2 vdda vssa vbp vbn s2n s2p vcm i2upn0 i2upn1 i2upn2 i2dnn0 i2dnn1 i2dnn2 i2pkn0 i2pkn1 i2pkn2
+ i2upp0 i2upp1 i2upp2 i2dnp0 i2dnp1 i2dnp2 i2pkp0 i2pkp1 i2pkp2 dac2
.ends cacfilteradc
