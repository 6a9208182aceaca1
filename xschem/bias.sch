v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vssa}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=ibias}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=ib_ota1}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=ib_ota2}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=ib_dac}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=ib_ladder}
T {input reference} -400 -560 0 0 0.3 0.3 {}
T {self-cascoded, so that the diode and the output see the same V_DS} -400 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 -420 0 0 {name=RC w=0.5e-6 l=36e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -450 0 0 {name=lRC_ibias lab=ibias}
C {lab_pin.sym} -480 -390 0 0 {name=lRC_ngate lab=ngate}
T {18.7 kOhm, 0.19 V above the mirror gates} -620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -420 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -340 -450 0 0 {name=lMC1_ngate_20_-30 lab=ngate}
C {lab_pin.sym} -380 -420 0 0 {name=lMC1_ibias_-20_0 lab=ibias}
C {lab_pin.sym} -340 -390 0 0 {name=lMC1_drain1_20_30 lab=drain1}
C {lab_pin.sym} -340 -420 0 0 {name=lMC1_vssa_20_0 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -300 0 0 {name=MN1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -340 -330 0 0 {name=lMN1_drain1_20_-30 lab=drain1}
C {lab_pin.sym} -380 -300 0 0 {name=lMN1_ngate_-20_0 lab=ngate}
C {lab_pin.sym} -340 -270 0 0 {name=lMN1_vssa_20_30 lab=vssa}
C {lab_pin.sym} -340 -300 0 0 {name=lMN1_vssa_20_0 lab=vssa}
T {8/8 um against flicker noise, which sets the DAC noise with cells steered; 0.43 V at 10 uA} -320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -420 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -140 -450 0 0 {name=lMC2_pgate_20_-30 lab=pgate}
C {lab_pin.sym} -180 -420 0 0 {name=lMC2_ibias_-20_0 lab=ibias}
C {lab_pin.sym} -140 -390 0 0 {name=lMC2_drain2_20_30 lab=drain2}
C {lab_pin.sym} -140 -420 0 0 {name=lMC2_vssa_20_0 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -300 0 0 {name=MN2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -140 -330 0 0 {name=lMN2_drain2_20_-30 lab=drain2}
C {lab_pin.sym} -180 -300 0 0 {name=lMN2_ngate_-20_0 lab=ngate}
C {lab_pin.sym} -140 -270 0 0 {name=lMN2_vssa_20_30 lab=vssa}
C {lab_pin.sym} -140 -300 0 0 {name=lMN2_vssa_20_0 lab=vssa}
T {pmos mirror, 10 uA each} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 -270 0 0 {name=lMP1_pgate_20_30 lab=pgate}
C {lab_pin.sym} -20 -300 0 0 {name=lMP1_pgate_-20_0 lab=pgate}
C {lab_pin.sym} 20 -330 0 0 {name=lMP1_vdda_20_-30 lab=vdda}
C {lab_pin.sym} 20 -300 0 0 {name=lMP1_vdda_20_0 lab=vdda}
T {L 4u for output resistance} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 220 -270 0 0 {name=lMP2_ib_ota1_20_30 lab=ib_ota1}
C {lab_pin.sym} 180 -300 0 0 {name=lMP2_pgate_-20_0 lab=pgate}
C {lab_pin.sym} 220 -330 0 0 {name=lMP2_vdda_20_-30 lab=vdda}
C {lab_pin.sym} 220 -300 0 0 {name=lMP2_vdda_20_0 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 420 -270 0 0 {name=lMP3_ib_ota2_20_30 lab=ib_ota2}
C {lab_pin.sym} 380 -300 0 0 {name=lMP3_pgate_-20_0 lab=pgate}
C {lab_pin.sym} 420 -330 0 0 {name=lMP3_vdda_20_-30 lab=vdda}
C {lab_pin.sym} 420 -300 0 0 {name=lMP3_vdda_20_0 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 -270 0 0 {name=lMP4_ib_dac_20_30 lab=ib_dac}
C {lab_pin.sym} 580 -300 0 0 {name=lMP4_pgate_-20_0 lab=pgate}
C {lab_pin.sym} 620 -330 0 0 {name=lMP4_vdda_20_-30 lab=vdda}
C {lab_pin.sym} 620 -300 0 0 {name=lMP4_vdda_20_0 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP5 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 820 -270 0 0 {name=lMP5_ib_ladder_20_30 lab=ib_ladder}
C {lab_pin.sym} 780 -300 0 0 {name=lMP5_pgate_-20_0 lab=pgate}
C {lab_pin.sym} 820 -330 0 0 {name=lMP5_vdda_20_-30 lab=vdda}
C {lab_pin.sym} 820 -300 0 0 {name=lMP5_vdda_20_0 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=lc1 lab=vdda}
C {lab_pin.sym} 0 -90 0 0 {name=lc2 lab=pgate}
T {1 pF holds the gate line to vdda} 30 -130 0 0 0.2 0.2 {}
