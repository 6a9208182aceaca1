v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vssa}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=inp}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=inn}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=refp}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=refn}
C {iopin.sym} -600 -590 0 0 {name=p8 lab=q}
C {iopin.sym} -600 -560 0 0 {name=p9 lab=qb}
C {sg13g2_pr/rppd.sym} -100 150 0 0 {name=R1 w=0.5e-6 l=65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 120 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -100 180 0 1 {name=l2 lab=gateinp}
T {33 kohm: with the gate and its dummy 6.7 ns, the same on all four gates} -60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 1 {name=l3 lab=gateinp}
C {lab_pin.sym} -100 330 0 1 {name=l4 lab=vssa}
T {75 ff holds the gate during the decision} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R2 w=0.5e-6 l=65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 1 {name=l5 lab=refn}
C {lab_pin.sym} 300 180 0 1 {name=l6 lab=gaterefn}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l7 lab=gaterefn}
C {lab_pin.sym} 300 330 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=R3 w=0.5e-6 l=65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 1 {name=l9 lab=refp}
C {lab_pin.sym} 700 180 0 1 {name=l10 lab=gaterefp}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l11 lab=gaterefp}
C {lab_pin.sym} 700 330 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/rppd.sym} 1100 150 0 0 {name=R4 w=0.5e-6 l=65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 120 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 1100 180 0 1 {name=l14 lab=gateinn}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l15 lab=gateinn}
C {lab_pin.sym} 1100 330 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=left}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=gateinp}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=taila}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vssa}
T {l 4u: lower vth keeps the outer thresholds off the input common mode at ss cold} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=left}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=gaterefn}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=tailb}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=right}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=gaterefp}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=taila}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=right}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=gateinn}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=tailb}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=taila}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vssa}
T {one tail per pair: the pair at the high taps cannot take the current of the pair at the low taps, so the v2 common mode pulls the outer thresholds less} 670 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 1 {name=l161 lab=tailb}
C {lab_pin.sym} 880 200 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 920 230 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -280 0 1 {name=l37 lab=setb}
C {lab_pin.sym} 180 -250 0 0 {name=l38 lab=resetb}
C {lab_pin.sym} 220 -220 0 1 {name=l39 lab=left}
C {lab_pin.sym} 220 -250 0 1 {name=l40 lab=vssa}
T {8u/0.3u: area against latch offset} 270 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M6 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -280 0 1 {name=l41 lab=resetb}
C {lab_pin.sym} 980 -250 0 0 {name=l42 lab=setb}
C {lab_pin.sym} 1020 -220 0 1 {name=l43 lab=right}
C {lab_pin.sym} 1020 -250 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -470 0 1 {name=l45 lab=setb}
C {lab_pin.sym} 180 -500 0 0 {name=l46 lab=resetb}
C {lab_pin.sym} 220 -530 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 220 -500 0 1 {name=l48 lab=vdda}
T {l 0.5u keeps vtn + vtp well under 1.08 v} 270 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -470 0 1 {name=l49 lab=resetb}
C {lab_pin.sym} 980 -500 0 0 {name=l50 lab=setb}
C {lab_pin.sym} 1020 -530 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1020 -500 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -470 0 1 {name=l53 lab=setb}
C {lab_pin.sym} 480 -500 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 520 -530 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 520 -500 0 1 {name=l56 lab=vdda}
T {precharge while clk low} 570 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -470 0 1 {name=l57 lab=resetb}
C {lab_pin.sym} 680 -500 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 720 -530 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 720 -500 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -220 0 1 {name=l61 lab=left}
C {lab_pin.sym} -320 -250 0 0 {name=l62 lab=clk}
C {lab_pin.sym} -280 -280 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} -280 -250 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -220 0 1 {name=l65 lab=right}
C {lab_pin.sym} 1480 -250 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1520 -280 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1520 -250 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -470 0 1 {name=l69 lab=set}
C {lab_pin.sym} 1780 -500 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 1820 -530 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1820 -500 0 1 {name=l72 lab=vdda}
T {buffers keep the latch state off the sense nodes} 1870 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -280 0 1 {name=l73 lab=set}
C {lab_pin.sym} 1780 -250 0 0 {name=l74 lab=setb}
C {lab_pin.sym} 1820 -220 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1820 -250 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -470 0 1 {name=l77 lab=reset}
C {lab_pin.sym} 2080 -500 0 0 {name=l78 lab=resetb}
C {lab_pin.sym} 2120 -530 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 2120 -500 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -280 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 2080 -250 0 0 {name=l82 lab=resetb}
C {lab_pin.sym} 2120 -220 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 2120 -250 0 1 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -650 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -620 0 1 {name=l85 lab=stackq}
C {lab_pin.sym} 2480 -650 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 2520 -680 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 2520 -650 0 1 {name=l88 lab=vdda}
T {nor sr latch holds the decision through reset} 2570 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -470 0 1 {name=l89 lab=latchq}
C {lab_pin.sym} 2480 -500 0 0 {name=l90 lab=latchqb}
C {lab_pin.sym} 2520 -530 0 1 {name=l91 lab=stackq}
C {lab_pin.sym} 2520 -500 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -250 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -280 0 1 {name=l93 lab=latchq}
C {lab_pin.sym} 2480 -250 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 2520 -220 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 2520 -250 0 1 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -280 0 1 {name=l97 lab=latchq}
C {lab_pin.sym} 2780 -250 0 0 {name=l98 lab=latchqb}
C {lab_pin.sym} 2820 -220 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 2820 -250 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -650 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -620 0 1 {name=l101 lab=stackqb}
C {lab_pin.sym} 3180 -650 0 0 {name=l102 lab=set}
C {lab_pin.sym} 3220 -680 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 3220 -650 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -470 0 1 {name=l105 lab=latchqb}
C {lab_pin.sym} 3180 -500 0 0 {name=l106 lab=latchq}
C {lab_pin.sym} 3220 -530 0 1 {name=l107 lab=stackqb}
C {lab_pin.sym} 3220 -500 0 1 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -280 0 1 {name=l109 lab=latchqb}
C {lab_pin.sym} 3180 -250 0 0 {name=l110 lab=set}
C {lab_pin.sym} 3220 -220 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 3220 -250 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -250 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 -280 0 1 {name=l113 lab=latchqb}
C {lab_pin.sym} 3480 -250 0 0 {name=l114 lab=latchq}
C {lab_pin.sym} 3520 -220 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 3520 -250 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M25 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 420 0 1 {name=l117 lab=clk}
C {lab_pin.sym} -20 450 0 0 {name=l118 lab=gateinp}
C {lab_pin.sym} 20 480 0 1 {name=l119 lab=clk}
C {lab_pin.sym} 20 450 0 1 {name=l120 lab=vssa}
T {channel released at the clk edge offsets the input charge; l 5u against 4u on the inputs cancels the part that follows the gate voltage} 70 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M26 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 420 0 1 {name=l121 lab=clk}
C {lab_pin.sym} 380 450 0 0 {name=l122 lab=gaterefn}
C {lab_pin.sym} 420 480 0 1 {name=l123 lab=clk}
C {lab_pin.sym} 420 450 0 1 {name=l124 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M27 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 420 0 1 {name=l125 lab=clk}
C {lab_pin.sym} 780 450 0 0 {name=l126 lab=gaterefp}
C {lab_pin.sym} 820 480 0 1 {name=l127 lab=clk}
C {lab_pin.sym} 820 450 0 1 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M28 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 420 0 1 {name=l129 lab=clk}
C {lab_pin.sym} 1180 450 0 0 {name=l130 lab=gateinn}
C {lab_pin.sym} 1220 480 0 1 {name=l131 lab=clk}
C {lab_pin.sym} 1220 450 0 1 {name=l132 lab=vssa}
C {devices/capa.sym} 2500 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2500 170 0 1 {name=l133 lab=setb}
C {lab_pin.sym} 2500 230 0 1 {name=l134 lab=vssa}
T {wire} 2540 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2650 200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2650 170 0 1 {name=l135 lab=resetb}
C {lab_pin.sym} 2650 230 0 1 {name=l136 lab=vssa}
T {wire} 2690 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 200 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 2800 170 0 1 {name=l137 lab=q}
C {lab_pin.sym} 2800 230 0 1 {name=l138 lab=vssa}
T {wire} 2840 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2950 200 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 2950 170 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 2950 230 0 1 {name=l140 lab=vssa}
T {wire} 2990 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -470 0 1 {name=l141 lab=q}
C {lab_pin.sym} 3880 -500 0 0 {name=l142 lab=latchqb}
C {lab_pin.sym} 3920 -530 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 3920 -500 0 1 {name=l144 lab=vdda}
T {output inverters: the latch sees one small load, the encoder a sharp full-swing edge} 3970 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -250 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -280 0 1 {name=l145 lab=q}
C {lab_pin.sym} 3880 -250 0 0 {name=l146 lab=latchqb}
C {lab_pin.sym} 3920 -220 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 3920 -250 0 1 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -500 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -470 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 4180 -500 0 0 {name=l150 lab=latchq}
C {lab_pin.sym} 4220 -530 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 4220 -500 0 1 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -250 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -280 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 4180 -250 0 0 {name=l154 lab=latchq}
C {lab_pin.sym} 4220 -220 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 4220 -250 0 1 {name=l156 lab=vssa}
C {devices/capa.sym} 3100 200 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 3100 170 0 1 {name=l157 lab=latchq}
C {lab_pin.sym} 3100 230 0 1 {name=l158 lab=vssa}
T {wire} 3140 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3250 200 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 3250 170 0 1 {name=l159 lab=latchqb}
C {lab_pin.sym} 3250 230 0 1 {name=l160 lab=vssa}
T {wire} 3290 210 0 0 0.2 0.2 {}
