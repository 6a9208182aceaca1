v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vssa}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vcm}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=inp}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=inn}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=outp}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=outn}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=sensep}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=sensen}
T {common-mode sense inputs, tied to outp and outn a level up, so that a testbench can break every loop at the outputs} -560 -340 0 0 0.2 0.2 {}
T {bias} -40 -700 0 0 0.4 0.4 {}
T {input pair and folded cascode} 1160 -700 0 0 0.4 0.4 {}
T {output stage and compensation} 2060 -700 0 0 0.4 0.4 {}
T {common-mode feedback} 2960 -700 0 0 0.4 0.4 {}
T {start-up aid} 4460 -700 0 0 0.4 0.4 {}
T {wire estimates} 110 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=20u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {unit finger 10u x 4u carries 5 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 w=180u l=4u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X as=3.72e-11 ad=3.42e-11 ps=0.0002074 pd=0.0001868
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vssa}
T {tail, 18 units} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN5 w=10u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=pbiasc}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vssa}
T {reference for the fold sources} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN11 w=11u l=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.74e-12 ad=3.74e-12 ps=2.268e-05 pd=2.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=pbiasc}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vssa}
T {input density, so mn5 sees the tail vds} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP5 w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -370 0 0 {name=l17 lab=pbiasd}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdda}
T {same density as mp1} 640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP5c w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=pbiasd}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdda}
T {copies the fold vds onto mp5} 640 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6 w=10u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=pcas}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vssa}
T {cascode bias current} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP6 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -170 0 0 {name=l29 lab=pcas}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 920 -230 0 0 {name=l31 lab=pcasr}
C {lab_pin.sym} 920 -200 0 0 {name=l32 lab=vdda}
T {cascode density} 940 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RP w=0.5e-6 l=122e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 900 -370 0 0 {name=l34 lab=pcasr}
T {about 63k, sets the fold vds near 0.32 V} 940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN12 w=10u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=ploadc}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l38 lab=vssa}
T {reference for the output loads} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN13 w=11u l=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.74e-12 ad=3.74e-12 ps=2.268e-05 pd=2.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=pload}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vcm}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=ploadc}
C {lab_pin.sym} 320 400 0 0 {name=l42 lab=vssa}
T {tail vds again} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP9 w=3.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -170 0 0 {name=l43 lab=pload}
C {lab_pin.sym} 280 -200 0 0 {name=l44 lab=pload}
C {lab_pin.sym} 320 -230 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 320 -200 0 0 {name=l46 lab=vdda}
T {load diode, 1/22 of mp4} 340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN7 w=80u l=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 0 {name=l47 lab=foldp}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=inp}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=vssa}
T {area for 1/f noise, kept for the input cap} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN8 w=80u l=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 0 {name=l51 lab=foldn}
C {lab_pin.sym} 1480 200 0 0 {name=l52 lab=inn}
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1520 200 0 0 {name=l54 lab=vssa}
T {l 1.2u, weak inversion} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP1p w=88u l=4u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X as=1.792e-11 ad=1.792e-11 ps=0.0001005 pd=0.0001005
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -370 0 0 {name=l55 lab=foldp}
C {lab_pin.sym} 1180 -400 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 1220 -430 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1220 -400 0 0 {name=l58 lab=vdda}
T {l 4u, 11 units, low 1/f noise} 1240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP3p w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 lab=firstp}
C {lab_pin.sym} 1180 -200 0 0 {name=l60 lab=pcas}
C {lab_pin.sym} 1220 -230 0 0 {name=l61 lab=foldp}
C {lab_pin.sym} 1220 -200 0 0 {name=l62 lab=vdda}
T {cascode at 15 uA} 1240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2p w=30u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=firstp}
C {lab_pin.sym} 1180 0 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l66 lab=vssa}
T {sink 15 uA, 3 units} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MP1n w=88u l=4u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X as=1.792e-11 ad=1.792e-11 ps=0.0001005 pd=0.0001005
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -370 0 0 {name=l67 lab=foldn}
C {lab_pin.sym} 1480 -400 0 0 {name=l68 lab=pbias}
C {lab_pin.sym} 1520 -430 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1520 -400 0 0 {name=l70 lab=vdda}
T {l 4u, 11 units, low 1/f noise} 1540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP3n w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=3.6e-12 ad=3.6e-12 ps=2.144e-05 pd=2.144e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -170 0 0 {name=l71 lab=firstn}
C {lab_pin.sym} 1480 -200 0 0 {name=l72 lab=pcas}
C {lab_pin.sym} 1520 -230 0 0 {name=l73 lab=foldn}
C {lab_pin.sym} 1520 -200 0 0 {name=l74 lab=vdda}
T {cascode at 15 uA} 1540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2n w=30u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -30 0 0 {name=l75 lab=firstn}
C {lab_pin.sym} 1480 0 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l77 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l78 lab=vssa}
T {sink 15 uA, 3 units} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN3p w=36u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=9.54e-12 ad=6.84e-12 ps=5.612e-05 pd=3.752e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l80 lab=firstp}
C {lab_pin.sym} 2120 30 0 0 {name=l81 lab=vssa}
C {lab_pin.sym} 2120 0 0 0 {name=l82 lab=vssa}
T {driver} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MP4p w=80u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -370 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 2080 -400 0 0 {name=l84 lab=pload}
C {lab_pin.sym} 2120 -430 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 2120 -400 0 0 {name=l86 lab=vdda}
T {about 110 uA, low vdsat for the top of the swing} 2140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=CCp model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l87 lab=zp}
C {lab_pin.sym} 2100 -170 0 0 {name=l88 lab=outp}
T {0.8 pF} 2140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 -200 0 0 {name=RZp w=1e-6 l=6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=zp}
C {lab_pin.sym} 2220 -170 0 0 {name=l90 lab=firstp}
T {1.6k: a larger zero resistor lifts the ugf at ff into the fold pole} 2260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN3n w=36u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=9.54e-12 ad=6.84e-12 ps=5.612e-05 pd=3.752e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -30 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 2380 0 0 0 {name=l92 lab=firstn}
C {lab_pin.sym} 2420 30 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 2420 0 0 0 {name=l94 lab=vssa}
T {driver} 2440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MP4n w=80u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -370 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2380 -400 0 0 {name=l96 lab=pload}
C {lab_pin.sym} 2420 -430 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 2420 -400 0 0 {name=l98 lab=vdda}
T {about 110 uA, low vdsat for the top of the swing} 2440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CCn model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l99 lab=zn}
C {lab_pin.sym} 2400 -170 0 0 {name=l100 lab=outn}
T {0.8 pF} 2440 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 -200 0 0 {name=RZn w=1e-6 l=6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -230 0 0 {name=l101 lab=zn}
C {lab_pin.sym} 2520 -170 0 0 {name=l102 lab=firstn}
T {1.6k: a larger zero resistor lifts the ugf at ff into the fold pole} 2560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RSp w=0.5e-6 l=192e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -230 0 0 {name=l103 lab=sensep}
C {lab_pin.sym} 3000 -170 0 0 {name=l104 lab=cmsense}
T {about 100k each} 3040 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -200 0 0 {name=RSn w=0.5e-6 l=192e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -230 0 0 {name=l105 lab=sensen}
C {lab_pin.sym} 3300 -170 0 0 {name=l106 lab=cmsense}
T {about 100k each} 3340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN4 w=20u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 170 0 0 {name=l107 lab=cmtail}
C {lab_pin.sym} 3580 200 0 0 {name=l108 lab=ib}
C {lab_pin.sym} 3620 230 0 0 {name=l109 lab=vssa}
C {lab_pin.sym} 3620 200 0 0 {name=l110 lab=vssa}
T {cmfb tail, 2 units} 3640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN9 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -30 0 0 {name=l111 lab=cmfb}
C {lab_pin.sym} 3580 0 0 0 {name=l112 lab=cmsense}
C {lab_pin.sym} 3620 30 0 0 {name=l113 lab=cmtail}
C {lab_pin.sym} 3620 0 0 0 {name=l114 lab=vssa}
T {cmfb pair} 3640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MN10 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -30 0 0 {name=l115 lab=cmdump}
C {lab_pin.sym} 3880 0 0 0 {name=l116 lab=vcm}
C {lab_pin.sym} 3920 30 0 0 {name=l117 lab=cmtail}
C {lab_pin.sym} 3920 0 0 0 {name=l118 lab=vssa}
T {cmfb pair} 3940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MP7 w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -370 0 0 {name=l119 lab=cmfb}
C {lab_pin.sym} 3580 -400 0 0 {name=l120 lab=cmfb}
C {lab_pin.sym} 3620 -430 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 3620 -400 0 0 {name=l122 lab=vdda}
T {cmfb diode} 3640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=MP8 w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -370 0 0 {name=l123 lab=cmdump}
C {lab_pin.sym} 3880 -400 0 0 {name=l124 lab=cmdump}
C {lab_pin.sym} 3920 -430 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 3920 -400 0 0 {name=l126 lab=vdda}
T {balances mn9} 3940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=MP2 w=6u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -370 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 4180 -400 0 0 {name=l128 lab=cmfb}
C {lab_pin.sym} 4220 -430 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 4220 -400 0 0 {name=l130 lab=vdda}
T {twice mp7, into the tail so its noise stays common mode} 4240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=MP10 w=3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -370 0 0 {name=l131 lab=lowcm}
C {lab_pin.sym} 4480 -400 0 0 {name=l132 lab=cmdump}
C {lab_pin.sym} 4520 -430 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 4520 -400 0 0 {name=l134 lab=vdda}
T {copies the mn10 current} 4540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MN14 w=18u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.12e-12 ad=3.42e-12 ps=3.736e-05 pd=1.876e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -30 0 0 {name=l135 lab=lowcm}
C {lab_pin.sym} 4480 0 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 4520 30 0 0 {name=l137 lab=vssa}
C {lab_pin.sym} 4520 0 0 0 {name=l138 lab=vssa}
T {9 uA threshold} 4540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN15p w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4820 -30 0 0 {name=l139 lab=firstp}
C {lab_pin.sym} 4780 0 0 0 {name=l140 lab=lowcm}
C {lab_pin.sym} 4820 30 0 0 {name=l141 lab=vssa}
C {lab_pin.sym} 4820 0 0 0 {name=l142 lab=vssa}
T {off in normal operation} 4840 45 0 0 0.2 0.2 {}
T {l = 1 um: at 1/0.5 um OTA2 overshot to the upper rail and stayed in a limit cycle at fs_1v08_m40c, at 0.5/1 um OTA1 did at ss_1v08_m40c} 4840 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 0 0 0 {name=MN15n w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5120 -30 0 0 {name=l143 lab=firstn}
C {lab_pin.sym} 5080 0 0 0 {name=l144 lab=lowcm}
C {lab_pin.sym} 5120 30 0 0 {name=l145 lab=vssa}
C {lab_pin.sym} 5120 0 0 0 {name=l146 lab=vssa}
T {off in normal operation} 5140 45 0 0 0.2 0.2 {}
C {capa.sym} 150 500 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 150 470 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 150 530 0 0 {name=l148 lab=vssa}
T {wire} 190 545 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 300 470 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 300 530 0 0 {name=l150 lab=vssa}
T {wire} 340 545 0 0 0.2 0.2 {}
C {capa.sym} 450 500 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 450 470 0 0 {name=l151 lab=firstp}
C {lab_pin.sym} 450 530 0 0 {name=l152 lab=vssa}
T {wire} 490 545 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 470 0 0 {name=l153 lab=firstn}
C {lab_pin.sym} 600 530 0 0 {name=l154 lab=vssa}
T {wire} 640 545 0 0 0.2 0.2 {}
C {capa.sym} 750 500 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 750 470 0 0 {name=l155 lab=foldp}
C {lab_pin.sym} 750 530 0 0 {name=l156 lab=vssa}
T {wire} 790 545 0 0 0.2 0.2 {}
C {capa.sym} 900 500 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 900 470 0 0 {name=l157 lab=foldn}
C {lab_pin.sym} 900 530 0 0 {name=l158 lab=vssa}
T {wire} 940 545 0 0 0.2 0.2 {}
C {capa.sym} 1050 500 0 0 {name=Cw7 m=1 value=10f}
C {lab_pin.sym} 1050 470 0 0 {name=l159 lab=inp}
C {lab_pin.sym} 1050 530 0 0 {name=l160 lab=vssa}
T {wire} 1090 545 0 0 0.2 0.2 {}
C {capa.sym} 1200 500 0 0 {name=Cw8 m=1 value=10f}
C {lab_pin.sym} 1200 470 0 0 {name=l161 lab=inn}
C {lab_pin.sym} 1200 530 0 0 {name=l162 lab=vssa}
T {wire} 1240 545 0 0 0.2 0.2 {}
C {capa.sym} 1350 500 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 1350 470 0 0 {name=l163 lab=cmsense}
C {lab_pin.sym} 1350 530 0 0 {name=l164 lab=vssa}
T {wire} 1390 545 0 0 0.2 0.2 {}
C {capa.sym} 1500 500 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1500 470 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 1500 530 0 0 {name=l166 lab=vssa}
T {wire} 1540 545 0 0 0.2 0.2 {}
