G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -800 -1170 0 0 {name=p2 lab=vssa}
C {iopin.sym} -800 -1140 0 0 {name=p3 lab=ib}
C {iopin.sym} -800 -1110 0 0 {name=p4 lab=outp}
C {iopin.sym} -800 -1080 0 0 {name=p5 lab=outn}
C {iopin.sym} -800 -1050 0 0 {name=p6 lab=vpark}
C {iopin.sym} -800 -1020 0 0 {name=p7 lab=upn0}
C {iopin.sym} -800 -990 0 0 {name=p8 lab=upn1}
C {iopin.sym} -800 -960 0 0 {name=p9 lab=upn2}
C {iopin.sym} -800 -930 0 0 {name=p10 lab=dnn0}
C {iopin.sym} -800 -900 0 0 {name=p11 lab=dnn1}
C {iopin.sym} -800 -870 0 0 {name=p12 lab=dnn2}
C {iopin.sym} -800 -840 0 0 {name=p13 lab=pkn0}
C {iopin.sym} -800 -810 0 0 {name=p14 lab=pkn1}
C {iopin.sym} -800 -780 0 0 {name=p15 lab=pkn2}
C {iopin.sym} -800 -750 0 0 {name=p16 lab=upp0}
C {iopin.sym} -800 -720 0 0 {name=p17 lab=upp1}
C {iopin.sym} -800 -690 0 0 {name=p18 lab=upp2}
C {iopin.sym} -800 -660 0 0 {name=p19 lab=dnp0}
C {iopin.sym} -800 -630 0 0 {name=p20 lab=dnp1}
C {iopin.sym} -800 -600 0 0 {name=p21 lab=dnp2}
C {iopin.sym} -800 -570 0 0 {name=p22 lab=pkp0}
C {iopin.sym} -800 -540 0 0 {name=p23 lab=pkp1}
C {iopin.sym} -800 -510 0 0 {name=p24 lab=pkp2}
C {iopin.sym} -800 -480 0 0 {name=p25 lab=vbp}
C {iopin.sym} -800 -450 0 0 {name=p26 lab=vbn}
C {iopin.sym} -800 -420 0 0 {name=p27 lab=loop_p}
C {iopin.sym} -800 -390 0 0 {name=p28 lab=loop_n}
T {cell 0} 0 -80 0 0 0.4 0.4 {}
T {cell 1} 1200 -80 0 0 0.4 0.4 {}
T {cell 2} 2400 -80 0 0 0.4 0.4 {}
T {source unit: 4 fingers of 10u, l 4u for matching and a low threshold} 0 -140 0 0 0.2 0.2 {}
T {rppd 1.6u x 166u, 0.18 V at 6.7 uA} 0 -115 0 0 0.2 0.2 {}
T {pmos switch 16u/0.3u in 2u fingers, about 60 mV at ss cold} 0 300 0 0 0.2 0.2 {}
T {nmos switch 8u/0.4u in 1u fingers} 0 640 0 0 0.2 0.2 {}
T {sink unit: 4 fingers of 10u, l 4u, 640 um2 per sink} 0 990 0 0 0.2 0.2 {}
T {rppd 1.25u x 202u, 0.28 V at 6.7 uA} 0 1015 0 0 0.2 0.2 {}
T {reference, 10 uA in three half units} 0 1220 0 0 0.3 0.3 {}
T {half unit: 2 fingers over two unit bars in series} 0 1250 0 0 0.2 0.2 {}
T {source replica switch: one finger of the cell switch, 1/8 of its current} 1200 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP00 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=source0_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 130 0 0 {name=MP00 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 160 0 0 {name=l3 lab=source0}
C {lab_pin.sym} 60 130 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 100 100 0 0 {name=l5 lab=source0_0}
C {lab_pin.sym} 100 130 0 0 {name=l6 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 700 0 0 {name=MN00 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 670 0 0 {name=l7 lab=sink0}
C {lab_pin.sym} 60 700 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 100 730 0 0 {name=l9 lab=sink0_0}
C {lab_pin.sym} 100 700 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 830 0 0 {name=RN00 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 800 0 0 {name=l11 lab=sink0_0}
C {lab_pin.sym} 0 860 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RP01 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 260 30 0 0 {name=l14 lab=source0_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 130 0 0 {name=MP01 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 160 0 0 {name=l15 lab=source0}
C {lab_pin.sym} 320 130 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 360 100 0 0 {name=l17 lab=source0_1}
C {lab_pin.sym} 360 130 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 700 0 0 {name=MN01 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 670 0 0 {name=l19 lab=sink0}
C {lab_pin.sym} 320 700 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 360 730 0 0 {name=l21 lab=sink0_1}
C {lab_pin.sym} 360 700 0 0 {name=l22 lab=vssa}
C {sg13g2_pr/rppd.sym} 260 830 0 0 {name=RN01 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 800 0 0 {name=l23 lab=sink0_1}
C {lab_pin.sym} 260 860 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RP02 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=source0_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=MP02 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 160 0 0 {name=l27 lab=source0}
C {lab_pin.sym} 580 130 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 620 100 0 0 {name=l29 lab=source0_2}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MN02 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 670 0 0 {name=l31 lab=sink0}
C {lab_pin.sym} 580 700 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 620 730 0 0 {name=l33 lab=sink0_2}
C {lab_pin.sym} 620 700 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/rppd.sym} 520 830 0 0 {name=RN02 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 800 0 0 {name=l35 lab=sink0_2}
C {lab_pin.sym} 520 860 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RP03 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 780 30 0 0 {name=l38 lab=source0_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 130 0 0 {name=MP03 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 160 0 0 {name=l39 lab=source0}
C {lab_pin.sym} 840 130 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 880 100 0 0 {name=l41 lab=source0_3}
C {lab_pin.sym} 880 130 0 0 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 700 0 0 {name=MN03 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 670 0 0 {name=l43 lab=sink0}
C {lab_pin.sym} 840 700 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 880 730 0 0 {name=l45 lab=sink0_3}
C {lab_pin.sym} 880 700 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/rppd.sym} 780 830 0 0 {name=RN03 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 800 0 0 {name=l47 lab=sink0_3}
C {lab_pin.sym} 780 860 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MSupp0 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 430 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=upp0}
C {lab_pin.sym} 120 370 0 0 {name=l51 lab=source0}
C {lab_pin.sym} 120 400 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MSdnp0 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 430 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 340 400 0 0 {name=l54 lab=dnp0}
C {lab_pin.sym} 380 370 0 0 {name=l55 lab=source0}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MSpkp0 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 430 0 0 {name=l57 lab=vpark}
C {lab_pin.sym} 600 400 0 0 {name=l58 lab=pkp0}
C {lab_pin.sym} 640 370 0 0 {name=l59 lab=source0}
C {lab_pin.sym} 640 400 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MSupn0 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 530 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 80 560 0 0 {name=l62 lab=upn0}
C {lab_pin.sym} 120 590 0 0 {name=l63 lab=sink0}
C {lab_pin.sym} 120 560 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=MSdnn0 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 530 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 340 560 0 0 {name=l66 lab=dnn0}
C {lab_pin.sym} 380 590 0 0 {name=l67 lab=sink0}
C {lab_pin.sym} 380 560 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 560 0 0 {name=MSpkn0 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 530 0 0 {name=l69 lab=vpark}
C {lab_pin.sym} 600 560 0 0 {name=l70 lab=pkn0}
C {lab_pin.sym} 640 590 0 0 {name=l71 lab=sink0}
C {lab_pin.sym} 640 560 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP10 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1200 30 0 0 {name=l74 lab=source1_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 130 0 0 {name=MP10 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 160 0 0 {name=l75 lab=source1}
C {lab_pin.sym} 1260 130 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 1300 100 0 0 {name=l77 lab=source1_0}
C {lab_pin.sym} 1300 130 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=MN10 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 670 0 0 {name=l79 lab=sink1}
C {lab_pin.sym} 1260 700 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1300 730 0 0 {name=l81 lab=sink1_0}
C {lab_pin.sym} 1300 700 0 0 {name=l82 lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 830 0 0 {name=RN10 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 800 0 0 {name=l83 lab=sink1_0}
C {lab_pin.sym} 1200 860 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=RP11 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1460 30 0 0 {name=l86 lab=source1_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 130 0 0 {name=MP11 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1560 160 0 0 {name=l87 lab=source1}
C {lab_pin.sym} 1520 130 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 1560 100 0 0 {name=l89 lab=source1_1}
C {lab_pin.sym} 1560 130 0 0 {name=l90 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 700 0 0 {name=MN11 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1560 670 0 0 {name=l91 lab=sink1}
C {lab_pin.sym} 1520 700 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1560 730 0 0 {name=l93 lab=sink1_1}
C {lab_pin.sym} 1560 700 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/rppd.sym} 1460 830 0 0 {name=RN11 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 800 0 0 {name=l95 lab=sink1_1}
C {lab_pin.sym} 1460 860 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/rppd.sym} 1720 0 0 0 {name=RP12 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 1720 30 0 0 {name=l98 lab=source1_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 130 0 0 {name=MP12 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 160 0 0 {name=l99 lab=source1}
C {lab_pin.sym} 1780 130 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 1820 100 0 0 {name=l101 lab=source1_2}
C {lab_pin.sym} 1820 130 0 0 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MN12 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 670 0 0 {name=l103 lab=sink1}
C {lab_pin.sym} 1780 700 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 1820 730 0 0 {name=l105 lab=sink1_2}
C {lab_pin.sym} 1820 700 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/rppd.sym} 1720 830 0 0 {name=RN12 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 800 0 0 {name=l107 lab=sink1_2}
C {lab_pin.sym} 1720 860 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/rppd.sym} 1980 0 0 0 {name=RP13 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 1980 30 0 0 {name=l110 lab=source1_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 130 0 0 {name=MP13 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 160 0 0 {name=l111 lab=source1}
C {lab_pin.sym} 2040 130 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2080 100 0 0 {name=l113 lab=source1_3}
C {lab_pin.sym} 2080 130 0 0 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 700 0 0 {name=MN13 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 670 0 0 {name=l115 lab=sink1}
C {lab_pin.sym} 2040 700 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 2080 730 0 0 {name=l117 lab=sink1_3}
C {lab_pin.sym} 2080 700 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/rppd.sym} 1980 830 0 0 {name=RN13 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 800 0 0 {name=l119 lab=sink1_3}
C {lab_pin.sym} 1980 860 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MSupp1 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 430 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 1280 400 0 0 {name=l122 lab=upp1}
C {lab_pin.sym} 1320 370 0 0 {name=l123 lab=source1}
C {lab_pin.sym} 1320 400 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MSdnp1 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 430 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 1540 400 0 0 {name=l126 lab=dnp1}
C {lab_pin.sym} 1580 370 0 0 {name=l127 lab=source1}
C {lab_pin.sym} 1580 400 0 0 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MSpkp1 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 430 0 0 {name=l129 lab=vpark}
C {lab_pin.sym} 1800 400 0 0 {name=l130 lab=pkp1}
C {lab_pin.sym} 1840 370 0 0 {name=l131 lab=source1}
C {lab_pin.sym} 1840 400 0 0 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MSupn1 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 530 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1280 560 0 0 {name=l134 lab=upn1}
C {lab_pin.sym} 1320 590 0 0 {name=l135 lab=sink1}
C {lab_pin.sym} 1320 560 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MSdnn1 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 530 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 1540 560 0 0 {name=l138 lab=dnn1}
C {lab_pin.sym} 1580 590 0 0 {name=l139 lab=sink1}
C {lab_pin.sym} 1580 560 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 560 0 0 {name=MSpkn1 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 530 0 0 {name=l141 lab=vpark}
C {lab_pin.sym} 1800 560 0 0 {name=l142 lab=pkn1}
C {lab_pin.sym} 1840 590 0 0 {name=l143 lab=sink1}
C {lab_pin.sym} 1840 560 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RP20 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 2400 30 0 0 {name=l146 lab=source2_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 130 0 0 {name=MP20 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 160 0 0 {name=l147 lab=source2}
C {lab_pin.sym} 2460 130 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 2500 100 0 0 {name=l149 lab=source2_0}
C {lab_pin.sym} 2500 130 0 0 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 700 0 0 {name=MN20 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 670 0 0 {name=l151 lab=sink2}
C {lab_pin.sym} 2460 700 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 2500 730 0 0 {name=l153 lab=sink2_0}
C {lab_pin.sym} 2500 700 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/rppd.sym} 2400 830 0 0 {name=RN20 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 800 0 0 {name=l155 lab=sink2_0}
C {lab_pin.sym} 2400 860 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/rppd.sym} 2660 0 0 0 {name=RP21 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 -30 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 2660 30 0 0 {name=l158 lab=source2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 130 0 0 {name=MP21 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2760 160 0 0 {name=l159 lab=source2}
C {lab_pin.sym} 2720 130 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 2760 100 0 0 {name=l161 lab=source2_1}
C {lab_pin.sym} 2760 130 0 0 {name=l162 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 700 0 0 {name=MN21 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2760 670 0 0 {name=l163 lab=sink2}
C {lab_pin.sym} 2720 700 0 0 {name=l164 lab=vbn}
C {lab_pin.sym} 2760 730 0 0 {name=l165 lab=sink2_1}
C {lab_pin.sym} 2760 700 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/rppd.sym} 2660 830 0 0 {name=RN21 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 800 0 0 {name=l167 lab=sink2_1}
C {lab_pin.sym} 2660 860 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/rppd.sym} 2920 0 0 0 {name=RP22 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -30 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 2920 30 0 0 {name=l170 lab=source2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 130 0 0 {name=MP22 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 160 0 0 {name=l171 lab=source2}
C {lab_pin.sym} 2980 130 0 0 {name=l172 lab=vbp}
C {lab_pin.sym} 3020 100 0 0 {name=l173 lab=source2_2}
C {lab_pin.sym} 3020 130 0 0 {name=l174 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MN22 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 670 0 0 {name=l175 lab=sink2}
C {lab_pin.sym} 2980 700 0 0 {name=l176 lab=vbn}
C {lab_pin.sym} 3020 730 0 0 {name=l177 lab=sink2_2}
C {lab_pin.sym} 3020 700 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/rppd.sym} 2920 830 0 0 {name=RN22 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 800 0 0 {name=l179 lab=sink2_2}
C {lab_pin.sym} 2920 860 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/rppd.sym} 3180 0 0 0 {name=RP23 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 -30 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 3180 30 0 0 {name=l182 lab=source2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 130 0 0 {name=MP23 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 160 0 0 {name=l183 lab=source2}
C {lab_pin.sym} 3240 130 0 0 {name=l184 lab=vbp}
C {lab_pin.sym} 3280 100 0 0 {name=l185 lab=source2_3}
C {lab_pin.sym} 3280 130 0 0 {name=l186 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 700 0 0 {name=MN23 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 670 0 0 {name=l187 lab=sink2}
C {lab_pin.sym} 3240 700 0 0 {name=l188 lab=vbn}
C {lab_pin.sym} 3280 730 0 0 {name=l189 lab=sink2_3}
C {lab_pin.sym} 3280 700 0 0 {name=l190 lab=vssa}
C {sg13g2_pr/rppd.sym} 3180 830 0 0 {name=RN23 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 800 0 0 {name=l191 lab=sink2_3}
C {lab_pin.sym} 3180 860 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MSupp2 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 430 0 0 {name=l193 lab=outn}
C {lab_pin.sym} 2480 400 0 0 {name=l194 lab=upp2}
C {lab_pin.sym} 2520 370 0 0 {name=l195 lab=source2}
C {lab_pin.sym} 2520 400 0 0 {name=l196 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 400 0 0 {name=MSdnp2 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 430 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 2740 400 0 0 {name=l198 lab=dnp2}
C {lab_pin.sym} 2780 370 0 0 {name=l199 lab=source2}
C {lab_pin.sym} 2780 400 0 0 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 400 0 0 {name=MSpkp2 l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3040 430 0 0 {name=l201 lab=vpark}
C {lab_pin.sym} 3000 400 0 0 {name=l202 lab=pkp2}
C {lab_pin.sym} 3040 370 0 0 {name=l203 lab=source2}
C {lab_pin.sym} 3040 400 0 0 {name=l204 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 560 0 0 {name=MSupn2 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 530 0 0 {name=l205 lab=outp}
C {lab_pin.sym} 2480 560 0 0 {name=l206 lab=upn2}
C {lab_pin.sym} 2520 590 0 0 {name=l207 lab=sink2}
C {lab_pin.sym} 2520 560 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 560 0 0 {name=MSdnn2 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 530 0 0 {name=l209 lab=outn}
C {lab_pin.sym} 2740 560 0 0 {name=l210 lab=dnn2}
C {lab_pin.sym} 2780 590 0 0 {name=l211 lab=sink2}
C {lab_pin.sym} 2780 560 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 560 0 0 {name=MSpkn2 l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3040 530 0 0 {name=l213 lab=vpark}
C {lab_pin.sym} 3000 560 0 0 {name=l214 lab=pkn2}
C {lab_pin.sym} 3040 590 0 0 {name=l215 lab=sink2}
C {lab_pin.sym} 3040 560 0 0 {name=l216 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1300 0 0 {name=MREF0 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 1270 0 0 {name=l217 lab=ib}
C {lab_pin.sym} 60 1300 0 0 {name=l218 lab=ib}
C {lab_pin.sym} 100 1330 0 0 {name=l219 lab=ref0_s}
C {lab_pin.sym} 100 1300 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 1430 0 0 {name=RREF0A w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1400 0 0 {name=l601 lab=ref0_s}
C {lab_pin.sym} 0 1460 0 0 {name=l602 lab=ref0_m}
C {sg13g2_pr/rppd.sym} 100 1430 0 0 {name=RREF0B w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1400 0 0 {name=l603 lab=ref0_m}
C {lab_pin.sym} 100 1460 0 0 {name=l604 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1300 0 0 {name=MREF1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1270 0 0 {name=l223 lab=ib}
C {lab_pin.sym} 320 1300 0 0 {name=l224 lab=ib}
C {lab_pin.sym} 360 1330 0 0 {name=l225 lab=ref1_s}
C {lab_pin.sym} 360 1300 0 0 {name=l226 lab=vssa}
C {sg13g2_pr/rppd.sym} 260 1430 0 0 {name=RREF1A w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1400 0 0 {name=l605 lab=ref1_s}
C {lab_pin.sym} 260 1460 0 0 {name=l606 lab=ref1_m}
C {sg13g2_pr/rppd.sym} 360 1430 0 0 {name=RREF1B w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1400 0 0 {name=l607 lab=ref1_m}
C {lab_pin.sym} 360 1460 0 0 {name=l608 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MREF2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1270 0 0 {name=l229 lab=ib}
C {lab_pin.sym} 580 1300 0 0 {name=l230 lab=ib}
C {lab_pin.sym} 620 1330 0 0 {name=l231 lab=ref2_s}
C {lab_pin.sym} 620 1300 0 0 {name=l232 lab=vssa}
C {sg13g2_pr/rppd.sym} 520 1430 0 0 {name=RREF2A w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1400 0 0 {name=l609 lab=ref2_s}
C {lab_pin.sym} 520 1460 0 0 {name=l610 lab=ref2_m}
C {sg13g2_pr/rppd.sym} 620 1430 0 0 {name=RREF2B w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1400 0 0 {name=l611 lab=ref2_m}
C {lab_pin.sym} 620 1460 0 0 {name=l612 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1300 0 0 {name=MSINKP l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1270 0 0 {name=l235 lab=loop_p}
C {lab_pin.sym} 840 1300 0 0 {name=l236 lab=ib}
C {lab_pin.sym} 880 1330 0 0 {name=l237 lab=sinkp_s}
C {lab_pin.sym} 880 1300 0 0 {name=l238 lab=vssa}
C {sg13g2_pr/rppd.sym} 780 1430 0 0 {name=RSINKPA w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1400 0 0 {name=l613 lab=sinkp_s}
C {lab_pin.sym} 780 1460 0 0 {name=l614 lab=sinkp_m}
C {sg13g2_pr/rppd.sym} 880 1430 0 0 {name=RSINKPB w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1400 0 0 {name=l615 lab=sinkp_m}
C {lab_pin.sym} 880 1460 0 0 {name=l616 lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RREPPB w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l621 lab=vdda}
C {lab_pin.sym} 1200 1230 0 0 {name=l622 lab=repp_m}
C {sg13g2_pr/rppd.sym} 1100 1200 0 0 {name=RREPPA w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l623 lab=repp_m}
C {lab_pin.sym} 1100 1230 0 0 {name=l624 lab=repp_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1330 0 0 {name=MREPP l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1360 0 0 {name=l243 lab=rep_p}
C {lab_pin.sym} 1260 1330 0 0 {name=l244 lab=vbp}
C {lab_pin.sym} 1300 1300 0 0 {name=l245 lab=repp_s}
C {lab_pin.sym} 1300 1330 0 0 {name=l246 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MSREPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1330 0 0 {name=l247 lab=loop_p}
C {lab_pin.sym} 1480 1300 0 0 {name=l248 lab=vssa}
C {lab_pin.sym} 1520 1270 0 0 {name=l249 lab=rep_p}
C {lab_pin.sym} 1520 1300 0 0 {name=l250 lab=vdda}
T {sink-loop replicas: four cell units each, so that they add less to I_P - I_N than a cell does} 1100 1860 0 0 0.3 0.3 {}
T {replica switches of the cell switches' size} 1100 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1970 0 0 {name=RREPPN0 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1940 0 0 {name=l700 lab=vdda}
C {lab_pin.sym} 1200 2000 0 0 {name=l701 lab=reppn0_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MREPPN0 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2130 0 0 {name=l702 lab=rep_pn}
C {lab_pin.sym} 1260 2100 0 0 {name=l703 lab=vbp}
C {lab_pin.sym} 1300 2070 0 0 {name=l704 lab=reppn0_s}
C {lab_pin.sym} 1300 2100 0 0 {name=l705 lab=vdda}
C {sg13g2_pr/rppd.sym} 1650 1970 0 0 {name=RREPPN1 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 1940 0 0 {name=l706 lab=vdda}
C {lab_pin.sym} 1650 2000 0 0 {name=l707 lab=reppn1_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 2100 0 0 {name=MREPPN1 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1750 2130 0 0 {name=l708 lab=rep_pn}
C {lab_pin.sym} 1710 2100 0 0 {name=l709 lab=vbp}
C {lab_pin.sym} 1750 2070 0 0 {name=l710 lab=reppn1_s}
C {lab_pin.sym} 1750 2100 0 0 {name=l711 lab=vdda}
C {sg13g2_pr/rppd.sym} 2100 1970 0 0 {name=RREPPN2 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1940 0 0 {name=l712 lab=vdda}
C {lab_pin.sym} 2100 2000 0 0 {name=l713 lab=reppn2_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 2100 0 0 {name=MREPPN2 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 2130 0 0 {name=l714 lab=rep_pn}
C {lab_pin.sym} 2160 2100 0 0 {name=l715 lab=vbp}
C {lab_pin.sym} 2200 2070 0 0 {name=l716 lab=reppn2_s}
C {lab_pin.sym} 2200 2100 0 0 {name=l717 lab=vdda}
C {sg13g2_pr/rppd.sym} 2550 1970 0 0 {name=RREPPN3 w=1.6e-6 l=166e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 1940 0 0 {name=l718 lab=vdda}
C {lab_pin.sym} 2550 2000 0 0 {name=l719 lab=reppn3_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 2100 0 0 {name=MREPPN3 l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2650 2130 0 0 {name=l720 lab=rep_pn}
C {lab_pin.sym} 2610 2100 0 0 {name=l721 lab=vbp}
C {lab_pin.sym} 2650 2070 0 0 {name=l722 lab=reppn3_s}
C {lab_pin.sym} 2650 2100 0 0 {name=l723 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 2070 0 0 {name=MSREPPN l=0.3u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 2100 0 0 {name=l724 lab=loop_n}
C {lab_pin.sym} 3080 2070 0 0 {name=l725 lab=vssa}
C {lab_pin.sym} 3120 2040 0 0 {name=l726 lab=rep_pn}
C {lab_pin.sym} 3120 2070 0 0 {name=l727 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2370 0 0 {name=MSREPN l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 2340 0 0 {name=l728 lab=loop_n}
C {lab_pin.sym} 3080 2370 0 0 {name=l729 lab=vdda}
C {lab_pin.sym} 3120 2400 0 0 {name=l730 lab=rep_n}
C {lab_pin.sym} 3120 2370 0 0 {name=l731 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MREPN0 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2370 0 0 {name=l732 lab=rep_n}
C {lab_pin.sym} 1260 2400 0 0 {name=l733 lab=vbn}
C {lab_pin.sym} 1300 2430 0 0 {name=l734 lab=repn0_s}
C {lab_pin.sym} 1300 2400 0 0 {name=l735 lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 2530 0 0 {name=RREPN0 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2500 0 0 {name=l736 lab=repn0_s}
C {lab_pin.sym} 1200 2560 0 0 {name=l737 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 2400 0 0 {name=MREPN1 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1750 2370 0 0 {name=l738 lab=rep_n}
C {lab_pin.sym} 1710 2400 0 0 {name=l739 lab=vbn}
C {lab_pin.sym} 1750 2430 0 0 {name=l740 lab=repn1_s}
C {lab_pin.sym} 1750 2400 0 0 {name=l741 lab=vssa}
C {sg13g2_pr/rppd.sym} 1650 2530 0 0 {name=RREPN1 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2500 0 0 {name=l742 lab=repn1_s}
C {lab_pin.sym} 1650 2560 0 0 {name=l743 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 2400 0 0 {name=MREPN2 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 2370 0 0 {name=l744 lab=rep_n}
C {lab_pin.sym} 2160 2400 0 0 {name=l745 lab=vbn}
C {lab_pin.sym} 2200 2430 0 0 {name=l746 lab=repn2_s}
C {lab_pin.sym} 2200 2400 0 0 {name=l747 lab=vssa}
C {sg13g2_pr/rppd.sym} 2100 2530 0 0 {name=RREPN2 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2500 0 0 {name=l748 lab=repn2_s}
C {lab_pin.sym} 2100 2560 0 0 {name=l749 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 2400 0 0 {name=MREPN3 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2650 2370 0 0 {name=l750 lab=rep_n}
C {lab_pin.sym} 2610 2400 0 0 {name=l751 lab=vbn}
C {lab_pin.sym} 2650 2430 0 0 {name=l752 lab=repn3_s}
C {lab_pin.sym} 2650 2400 0 0 {name=l753 lab=vssa}
C {sg13g2_pr/rppd.sym} 2550 2530 0 0 {name=RREPN3 w=1.25e-6 l=202e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 2500 0 0 {name=l754 lab=repn3_s}
C {lab_pin.sym} 2550 2560 0 0 {name=l755 lab=vssa}
