* dac_core, extracted by Magic
.subckt pair a b g vdda vssa
X0 a g b vssa sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X1 b g a vssa sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.4u pre_layout=0
X2 a g b vssa sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.4u pre_layout=0
X3 a g b vssa sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.8u pre_layout=0
X4 vdda vdda vdda vdda sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=4u pre_layout=0
X5 b g a vdda sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X6 r1 vssa vssa rppd l=0.202m w=1.25u b=0
Cw0 a b 4.645e-17
.ends
