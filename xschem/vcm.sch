v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vcm}
T {reference divider} -160 -700 0 0 0.4 0.4 {}
T {9 units above ref, 11 below: 0.55 of the supply} -160 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R1 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=vdda}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R2 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R3 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R4 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R5 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R6 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R7 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R8 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
C {sg13g2_pr/rppd.sym} 200 -480 0 0 {name=R10 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -510 0 0 {name=l3 lab=ref}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=R11 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -360 0 0 {name=R12 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R13 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=R14 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=R15 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=R16 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R17 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R18 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R19 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=R20 w=1e-6 l=46e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 150 0 0 {name=l4 lab=vssa}
T {unit of 46 squares, 4.3 uA at 1.2 V} -160 -630 0 0 0.2 0.2 {}
T {bias} 600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 600 -480 0 0 {name=RB1 w=0.5e-6 l=160e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -510 0 0 {name=l5 lab=vdda}
C {sg13g2_pr/rppd.sym} 600 -420 0 0 {name=RB2 w=0.5e-6 l=160e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -360 0 0 {name=RB3 w=0.5e-6 l=160e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RB4 w=0.5e-6 l=160e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -270 0 0 {name=l6 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MB w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -150 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 620 -90 0 0 {name=l8 lab=vssa}
C {lab_pin.sym} 580 -120 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 620 -120 0 0 {name=l10 lab=vssa}
T {about 3 uA at tt from the rppd string} 640 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MT w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -150 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 -90 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} 780 -120 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 820 -120 0 0 {name=l14 lab=vssa}
T {tail, 4 units} 840 -75 0 0 0.2 0.2 {}
T {error amplifier} 1100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -370 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 1120 -430 0 0 {name=l16 lab=vdda}
C {lab_pin.sym} 1080 -400 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1120 -400 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M4 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -370 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1420 -430 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 1380 -400 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 1420 -400 0 0 {name=l22 lab=vdda}
T {w/l 4 keeps the pair out of triode at ff_1v08_125c} 1140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M1 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -230 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 1120 -170 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1080 -200 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 1120 -200 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -230 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 1420 -170 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1380 -200 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1420 -200 0 0 {name=l30 lab=vssa}
T {push-pull output} 1800 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M5 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -370 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1820 -430 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 1780 -400 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 1820 -400 0 0 {name=l34 lab=vdda}
T {8 units of m3: 1.7 kOhm out at tt} 1840 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M7 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -370 0 0 {name=l35 lab=d3}
C {lab_pin.sym} 2120 -430 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 2080 -400 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 2120 -400 0 0 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M8 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -230 0 0 {name=l39 lab=d3}
C {lab_pin.sym} 2120 -170 0 0 {name=l40 lab=vssa}
C {lab_pin.sym} 2080 -200 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 2120 -200 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M6 w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 1820 -170 0 0 {name=l44 lab=vssa}
C {lab_pin.sym} 1780 -200 0 0 {name=l45 lab=d3}
C {lab_pin.sym} 1820 -200 0 0 {name=l46 lab=vssa}
T {8 units of m8} 1840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -300 0 0 {name=RT w=0.5e-6 l=192e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -330 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 2700 -270 0 0 {name=l48 lab=vcm}
T {dc path while the buffer is off: without it gmin and source stepping fail} 2730 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 2400 -270 0 0 {name=l50 lab=vssa}
T {10 pF, the dominant pole of the buffer} 2430 -310 0 0 0.2 0.2 {}
