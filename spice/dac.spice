* main DAC: the drawn core (cells, switches, reference and replicas) and the gate-line loops
.subckt dac vdda vssa ib outp outn vpark upn0 upn1 upn2 dnn0 dnn1 dnn2 pkn0 pkn1 pkn2
+ upp0 upp1 upp2 dnp0 dnp1 dnp2 pkp0 pkp1 pkp2 vbp vbn
xcore vdda vssa ib outp outn vpark upn0 upn1 upn2 dnn0 dnn1 dnn2 pkn0 pkn1 pkn2
+ upp0 upp1 upp2 dnp0 dnp1 dnp2 pkp0 pkp1 pkp2 vbp vbn loop_p loop_n dac_core
xbias vdda vssa ib vpark vbp vbn loop_p loop_n dac_bias
.ends dac
