cacfilteradc main DAC cells steered each way with the outputs held at vcm
.include $ROOT/spice/dac.spice
* the gate-line loops and the bias block stay schematic where the core is judged alone
.include $ROOT/build/xschem/dac_bias.spice
.include $ROOT/build/xschem/bias.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
ibias vdda ibias 10u
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias

* outputs and park node held at vcm; the sources read the cell currents
voutp outp 0 {0.55*vdd}
voutn outn 0 {0.55*vdd}
vpark vpark 0 {0.55*vdd}

* gate lines, every cell parked to start
vupn0 upn0 0 0
vupn1 upn1 0 0
vupn2 upn2 0 0
vdnn0 dnn0 0 0
vdnn1 dnn1 0 0
vdnn2 dnn2 0 0
vpkn0 pkn0 0 {vddd}
vpkn1 pkn1 0 {vddd}
vpkn2 pkn2 0 {vddd}
vupp0 upp0 0 {vddd}
vupp1 upp1 0 {vddd}
vupp2 upp2 0 {vddd}
vdnp0 dnp0 0 {vddd}
vdnp1 dnp1 0 {vddd}
vdnp2 dnp2 0 {vddd}
vpkp0 pkp0 0 0
vpkp1 pkp1 0 0
vpkp2 pkp2 0 0

xdac vdda vssa ib_dac outp outn vpark upn0 upn1 upn2 dnn0 dnn1 dnn2 pkn0 pkn1 pkn2
+ upp0 upp1 upp2 dnp0 dnp1 dnp2 pkp0 pkp1 pkp2 vbp vbn dac

.csparam high={vddd}

.control
set num_threads=1
echo "cell direction source sink" > dac_cells.txt
foreach cell 0 1 2
  * up: the sink draws from outp, the source drives outn
  alter vpkn$cell dc = 0
  alter vpkp$cell dc = $&high
  alter vupn$cell dc = $&high
  alter vupp$cell dc = 0
  op
  let source = i(voutn)
  let sink = -i(voutp)
  echo "$cell up $&source $&sink" >> dac_cells.txt
  alter vupn$cell dc = 0
  alter vupp$cell dc = $&high

  * down: the sink draws from outn, the source drives outp
  alter vdnn$cell dc = $&high
  alter vdnp$cell dc = 0
  op
  let source = i(voutp)
  let sink = -i(voutn)
  echo "$cell down $&source $&sink" >> dac_cells.txt
  alter vdnn$cell dc = 0
  alter vdnp$cell dc = $&high
  alter vpkn$cell dc = $&high
  alter vpkp$cell dc = 0
end
.endc
.end
