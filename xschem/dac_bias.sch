G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -800 -1170 0 0 {name=p2 lab=vssa}
C {iopin.sym} -800 -1140 0 0 {name=p3 lab=ib}
C {iopin.sym} -800 -1110 0 0 {name=p4 lab=vpark}
C {iopin.sym} -800 -1080 0 0 {name=p5 lab=vbp}
C {iopin.sym} -800 -1050 0 0 {name=p6 lab=vbn}
C {iopin.sym} -800 -1020 0 0 {name=p7 lab=loop_p}
C {iopin.sym} -800 -990 0 0 {name=p8 lab=loop_n}
T {each RC puts a zero under its loop's crossover} 2400 1150 0 0 0.2 0.2 {}
T {sink loop 36k and 28 pF: its four-unit replicas give it eight times the gain} 2400 1240 0 0 0.2 0.2 {}
T {caps return to vpark so that the parked cells move both amplifier inputs together} 2400 1180 0 0 0.2 0.2 {}
T {7.4 pF keeps 55 deg on the source loop with the cells parked and the sink replicas on vbp} 2400 1210 0 0 0.2 0.2 {}
T {pmos line amplifier} 0 1920 0 0 0.3 0.3 {}
T {l 8u for gain, output reaches 0.3 V} 0 1950 0 0 0.2 0.2 {}
T {nmos line amplifier} 1400 1920 0 0 0.3 0.3 {}
T {symmetric so that a high vpark costs gain but never flips the sign} 1400 1950 0 0 0.2 0.2 {}
T {adaptive tails} 0 2720 0 0 0.3 0.3 {}
T {quarter copies feed 3/4 of the input imbalance back into the tail, at most four times the tail} 0 2750 0 0 0.2 0.2 {}
T {start-up} 0 3620 0 0 0.3 0.3 {}
T {boost goes high while loop_p sits far below vpark and pulls the source line down} 0 3650 0 0 0.2 0.2 {}
T {trips near 0.3 to 0.45 V, below the lowest vpark} 100 3990 0 0 0.2 0.2 {}
T {about 4.5 uA from ib} 300 4320 0 0 0.2 0.2 {}
T {hold outlasts boost by 0.7 to 1.4 us, so that both loops settle on the bare resistors before the lead caps are let go} 880 3650 0 0 0.2 0.2 {}
T {1.8 pF bled by about 1 uA} 1100 3990 0 0 0.2 0.2 {}
T {both lead caps are shorted during hold, so neither loop winds up} 1660 3650 0 0 0.2 0.2 {}
T {follower lifts vbn to a threshold below loop_n} 2200 3650 0 0 0.2 0.2 {}
T {a threshold of vpark over vbp turns the source excess into charge on vbn and clears a high vpark} 2200 4020 0 0 0.2 0.2 {}
T {bulk on vpark for a low threshold, leaks about 0.1 uA from vpark at ss hot} 2200 4050 0 0 0.2 0.2 {}
T {wire} 2820 1990 0 0 0.2 0.2 {}
T {wire} 2820 2190 0 0 0.2 0.2 {}
T {wire} 2820 2390 0 0 0.2 0.2 {}
T {wire} 2820 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1300 0 0 {name=RZP w=0.5e-6 l=481e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1270 0 0 {name=l271 lab=loop_p}
C {lab_pin.sym} 2400 1330 0 0 {name=l272 lab=zero_p}
C {sg13g2_pr/cap_cmim.sym} 2400 1430 0 0 {name=CZP model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1400 0 0 {name=l273 lab=zero_p}
C {lab_pin.sym} 2400 1460 0 0 {name=l274 lab=vpark}
C {sg13g2_pr/rppd.sym} 2600 1300 0 0 {name=RZN w=0.5e-6 l=70e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1270 0 0 {name=l275 lab=loop_n}
C {lab_pin.sym} 2600 1330 0 0 {name=l276 lab=zero_n}
C {sg13g2_pr/cap_cmim.sym} 2600 1430 0 0 {name=CZN model=cap_cmim w=136e-6 l=136e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1400 0 0 {name=l277 lab=zero_n}
C {lab_pin.sym} 2600 1460 0 0 {name=l278 lab=vpark}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=MAP1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2170 0 0 {name=l279 lab=ap_a}
C {lab_pin.sym} 80 2200 0 0 {name=l280 lab=vpark}
C {lab_pin.sym} 120 2230 0 0 {name=l281 lab=ap_tail}
C {lab_pin.sym} 120 2200 0 0 {name=l282 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2200 0 0 {name=MAP2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2170 0 0 {name=l283 lab=ap_b}
C {lab_pin.sym} 340 2200 0 0 {name=l284 lab=loop_p}
C {lab_pin.sym} 380 2230 0 0 {name=l285 lab=ap_tail}
C {lab_pin.sym} 380 2200 0 0 {name=l286 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MAP3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2030 0 0 {name=l287 lab=ap_a}
C {lab_pin.sym} 80 2000 0 0 {name=l288 lab=ap_a}
C {lab_pin.sym} 120 1970 0 0 {name=l289 lab=vdda}
C {lab_pin.sym} 120 2000 0 0 {name=l290 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2000 0 0 {name=MAP4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2030 0 0 {name=l291 lab=ap_b}
C {lab_pin.sym} 340 2000 0 0 {name=l292 lab=ap_b}
C {lab_pin.sym} 380 1970 0 0 {name=l293 lab=vdda}
C {lab_pin.sym} 380 2000 0 0 {name=l294 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2000 0 0 {name=MAP5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 2030 0 0 {name=l295 lab=ap_c}
C {lab_pin.sym} 600 2000 0 0 {name=l296 lab=ap_a}
C {lab_pin.sym} 640 1970 0 0 {name=l297 lab=vdda}
C {lab_pin.sym} 640 2000 0 0 {name=l298 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2000 0 0 {name=MAP6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 2030 0 0 {name=l299 lab=vbp}
C {lab_pin.sym} 860 2000 0 0 {name=l300 lab=ap_b}
C {lab_pin.sym} 900 1970 0 0 {name=l301 lab=vdda}
C {lab_pin.sym} 900 2000 0 0 {name=l302 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=MAP7 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 2170 0 0 {name=l303 lab=ap_c}
C {lab_pin.sym} 600 2200 0 0 {name=l304 lab=ap_c}
C {lab_pin.sym} 640 2230 0 0 {name=l305 lab=vssa}
C {lab_pin.sym} 640 2200 0 0 {name=l306 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2200 0 0 {name=MAP8 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 2170 0 0 {name=l307 lab=vbp}
C {lab_pin.sym} 860 2200 0 0 {name=l308 lab=ap_c}
C {lab_pin.sym} 900 2230 0 0 {name=l309 lab=vssa}
C {lab_pin.sym} 900 2200 0 0 {name=l310 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2400 0 0 {name=MAP9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2370 0 0 {name=l311 lab=ap_tail}
C {lab_pin.sym} 340 2400 0 0 {name=l312 lab=ib}
C {lab_pin.sym} 380 2430 0 0 {name=l313 lab=ap_deg}
C {lab_pin.sym} 380 2400 0 0 {name=l314 lab=vssa}
C {sg13g2_pr/rppd.sym} 280 2530 0 0 {name=RAP9 w=0.5e-6 l=269e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2500 0 0 {name=l315 lab=ap_deg}
C {lab_pin.sym} 280 2560 0 0 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MAN1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2170 0 0 {name=l317 lab=an_a}
C {lab_pin.sym} 1480 2200 0 0 {name=l318 lab=loop_n}
C {lab_pin.sym} 1520 2230 0 0 {name=l319 lab=an_tail}
C {lab_pin.sym} 1520 2200 0 0 {name=l320 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2200 0 0 {name=MAN2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2170 0 0 {name=l321 lab=an_b}
C {lab_pin.sym} 1740 2200 0 0 {name=l322 lab=vpark}
C {lab_pin.sym} 1780 2230 0 0 {name=l323 lab=an_tail}
C {lab_pin.sym} 1780 2200 0 0 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MAN3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2030 0 0 {name=l325 lab=an_a}
C {lab_pin.sym} 1480 2000 0 0 {name=l326 lab=an_a}
C {lab_pin.sym} 1520 1970 0 0 {name=l327 lab=vdda}
C {lab_pin.sym} 1520 2000 0 0 {name=l328 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2000 0 0 {name=MAN4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 2030 0 0 {name=l329 lab=vbn}
C {lab_pin.sym} 2260 2000 0 0 {name=l330 lab=an_a}
C {lab_pin.sym} 2300 1970 0 0 {name=l331 lab=vdda}
C {lab_pin.sym} 2300 2000 0 0 {name=l332 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2000 0 0 {name=MAN5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2030 0 0 {name=l333 lab=an_b}
C {lab_pin.sym} 1740 2000 0 0 {name=l334 lab=an_b}
C {lab_pin.sym} 1780 1970 0 0 {name=l335 lab=vdda}
C {lab_pin.sym} 1780 2000 0 0 {name=l336 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2000 0 0 {name=MAN6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 2030 0 0 {name=l337 lab=an_c}
C {lab_pin.sym} 2000 2000 0 0 {name=l338 lab=an_b}
C {lab_pin.sym} 2040 1970 0 0 {name=l339 lab=vdda}
C {lab_pin.sym} 2040 2000 0 0 {name=l340 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2200 0 0 {name=MAN7 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 2170 0 0 {name=l341 lab=an_c}
C {lab_pin.sym} 2000 2200 0 0 {name=l342 lab=an_c}
C {lab_pin.sym} 2040 2230 0 0 {name=l343 lab=vssa}
C {lab_pin.sym} 2040 2200 0 0 {name=l344 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2200 0 0 {name=MAN8 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 2170 0 0 {name=l345 lab=vbn}
C {lab_pin.sym} 2260 2200 0 0 {name=l346 lab=an_c}
C {lab_pin.sym} 2300 2230 0 0 {name=l347 lab=vssa}
C {lab_pin.sym} 2300 2200 0 0 {name=l348 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2400 0 0 {name=MAN9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 2370 0 0 {name=l349 lab=an_tail}
C {lab_pin.sym} 1740 2400 0 0 {name=l350 lab=ib}
C {lab_pin.sym} 1780 2430 0 0 {name=l351 lab=an_deg}
C {lab_pin.sym} 1780 2400 0 0 {name=l352 lab=vssa}
C {sg13g2_pr/rppd.sym} 1680 2530 0 0 {name=RAN9 w=0.5e-6 l=269e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2500 0 0 {name=l353 lab=an_deg}
C {lab_pin.sym} 1680 2560 0 0 {name=l354 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2800 0 0 {name=MAP10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 2830 0 0 {name=l355 lab=ap_diff_a}
C {lab_pin.sym} 80 2800 0 0 {name=l356 lab=ap_a}
C {lab_pin.sym} 120 2770 0 0 {name=l357 lab=vdda}
C {lab_pin.sym} 120 2800 0 0 {name=l358 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2800 0 0 {name=MAP11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2830 0 0 {name=l359 lab=ap_copy_b}
C {lab_pin.sym} 340 2800 0 0 {name=l360 lab=ap_b}
C {lab_pin.sym} 380 2770 0 0 {name=l361 lab=vdda}
C {lab_pin.sym} 380 2800 0 0 {name=l362 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3000 0 0 {name=MAP12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 2970 0 0 {name=l363 lab=ap_copy_b}
C {lab_pin.sym} 340 3000 0 0 {name=l364 lab=ap_copy_b}
C {lab_pin.sym} 380 3030 0 0 {name=l365 lab=vssa}
C {lab_pin.sym} 380 3000 0 0 {name=l366 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3000 0 0 {name=MAP13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 2970 0 0 {name=l367 lab=ap_diff_a}
C {lab_pin.sym} 600 3000 0 0 {name=l368 lab=ap_copy_b}
C {lab_pin.sym} 640 3030 0 0 {name=l369 lab=vssa}
C {lab_pin.sym} 640 3000 0 0 {name=l370 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3000 0 0 {name=MAP14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 2970 0 0 {name=l371 lab=ap_diff_a}
C {lab_pin.sym} 860 3000 0 0 {name=l372 lab=ap_diff_a}
C {lab_pin.sym} 900 3030 0 0 {name=l373 lab=vssa}
C {lab_pin.sym} 900 3000 0 0 {name=l374 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3000 0 0 {name=MAP15 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 2970 0 0 {name=l375 lab=ap_tail}
C {lab_pin.sym} 1120 3000 0 0 {name=l376 lab=ap_diff_a}
C {lab_pin.sym} 1160 3030 0 0 {name=l377 lab=vssa}
C {lab_pin.sym} 1160 3000 0 0 {name=l378 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2800 0 0 {name=MAP16 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 2830 0 0 {name=l379 lab=ap_diff_b}
C {lab_pin.sym} 1640 2800 0 0 {name=l380 lab=ap_b}
C {lab_pin.sym} 1680 2770 0 0 {name=l381 lab=vdda}
C {lab_pin.sym} 1680 2800 0 0 {name=l382 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2800 0 0 {name=MAP17 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2830 0 0 {name=l383 lab=ap_copy_a}
C {lab_pin.sym} 1900 2800 0 0 {name=l384 lab=ap_a}
C {lab_pin.sym} 1940 2770 0 0 {name=l385 lab=vdda}
C {lab_pin.sym} 1940 2800 0 0 {name=l386 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3000 0 0 {name=MAP18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2970 0 0 {name=l387 lab=ap_copy_a}
C {lab_pin.sym} 1900 3000 0 0 {name=l388 lab=ap_copy_a}
C {lab_pin.sym} 1940 3030 0 0 {name=l389 lab=vssa}
C {lab_pin.sym} 1940 3000 0 0 {name=l390 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 3000 0 0 {name=MAP19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 2970 0 0 {name=l391 lab=ap_diff_b}
C {lab_pin.sym} 2160 3000 0 0 {name=l392 lab=ap_copy_a}
C {lab_pin.sym} 2200 3030 0 0 {name=l393 lab=vssa}
C {lab_pin.sym} 2200 3000 0 0 {name=l394 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 3000 0 0 {name=MAP20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2460 2970 0 0 {name=l395 lab=ap_diff_b}
C {lab_pin.sym} 2420 3000 0 0 {name=l396 lab=ap_diff_b}
C {lab_pin.sym} 2460 3030 0 0 {name=l397 lab=vssa}
C {lab_pin.sym} 2460 3000 0 0 {name=l398 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3000 0 0 {name=MAP21 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 2970 0 0 {name=l399 lab=ap_tail}
C {lab_pin.sym} 2680 3000 0 0 {name=l400 lab=ap_diff_b}
C {lab_pin.sym} 2720 3030 0 0 {name=l401 lab=vssa}
C {lab_pin.sym} 2720 3000 0 0 {name=l402 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3200 0 0 {name=MAN10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3230 0 0 {name=l403 lab=an_diff_a}
C {lab_pin.sym} 80 3200 0 0 {name=l404 lab=an_a}
C {lab_pin.sym} 120 3170 0 0 {name=l405 lab=vdda}
C {lab_pin.sym} 120 3200 0 0 {name=l406 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3200 0 0 {name=MAN11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 3230 0 0 {name=l407 lab=an_copy_b}
C {lab_pin.sym} 340 3200 0 0 {name=l408 lab=an_b}
C {lab_pin.sym} 380 3170 0 0 {name=l409 lab=vdda}
C {lab_pin.sym} 380 3200 0 0 {name=l410 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3400 0 0 {name=MAN12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 3370 0 0 {name=l411 lab=an_copy_b}
C {lab_pin.sym} 340 3400 0 0 {name=l412 lab=an_copy_b}
C {lab_pin.sym} 380 3430 0 0 {name=l413 lab=vssa}
C {lab_pin.sym} 380 3400 0 0 {name=l414 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3400 0 0 {name=MAN13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 3370 0 0 {name=l415 lab=an_diff_a}
C {lab_pin.sym} 600 3400 0 0 {name=l416 lab=an_copy_b}
C {lab_pin.sym} 640 3430 0 0 {name=l417 lab=vssa}
C {lab_pin.sym} 640 3400 0 0 {name=l418 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3400 0 0 {name=MAN14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 3370 0 0 {name=l419 lab=an_diff_a}
C {lab_pin.sym} 860 3400 0 0 {name=l420 lab=an_diff_a}
C {lab_pin.sym} 900 3430 0 0 {name=l421 lab=vssa}
C {lab_pin.sym} 900 3400 0 0 {name=l422 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3400 0 0 {name=MAN15 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 3370 0 0 {name=l423 lab=an_tail}
C {lab_pin.sym} 1120 3400 0 0 {name=l424 lab=an_diff_a}
C {lab_pin.sym} 1160 3430 0 0 {name=l425 lab=vssa}
C {lab_pin.sym} 1160 3400 0 0 {name=l426 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 3200 0 0 {name=MAN16 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 3230 0 0 {name=l427 lab=an_diff_b}
C {lab_pin.sym} 1640 3200 0 0 {name=l428 lab=an_b}
C {lab_pin.sym} 1680 3170 0 0 {name=l429 lab=vdda}
C {lab_pin.sym} 1680 3200 0 0 {name=l430 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3200 0 0 {name=MAN17 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3230 0 0 {name=l431 lab=an_copy_a}
C {lab_pin.sym} 1900 3200 0 0 {name=l432 lab=an_a}
C {lab_pin.sym} 1940 3170 0 0 {name=l433 lab=vdda}
C {lab_pin.sym} 1940 3200 0 0 {name=l434 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3400 0 0 {name=MAN18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3370 0 0 {name=l435 lab=an_copy_a}
C {lab_pin.sym} 1900 3400 0 0 {name=l436 lab=an_copy_a}
C {lab_pin.sym} 1940 3430 0 0 {name=l437 lab=vssa}
C {lab_pin.sym} 1940 3400 0 0 {name=l438 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 3400 0 0 {name=MAN19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 3370 0 0 {name=l439 lab=an_diff_b}
C {lab_pin.sym} 2160 3400 0 0 {name=l440 lab=an_copy_a}
C {lab_pin.sym} 2200 3430 0 0 {name=l441 lab=vssa}
C {lab_pin.sym} 2200 3400 0 0 {name=l442 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 3400 0 0 {name=MAN20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2460 3370 0 0 {name=l443 lab=an_diff_b}
C {lab_pin.sym} 2420 3400 0 0 {name=l444 lab=an_diff_b}
C {lab_pin.sym} 2460 3430 0 0 {name=l445 lab=vssa}
C {lab_pin.sym} 2460 3400 0 0 {name=l446 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3400 0 0 {name=MAN21 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 3370 0 0 {name=l447 lab=an_tail}
C {lab_pin.sym} 2680 3400 0 0 {name=l448 lab=an_diff_b}
C {lab_pin.sym} 2720 3430 0 0 {name=l449 lab=vssa}
C {lab_pin.sym} 2720 3400 0 0 {name=l450 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3900 0 0 {name=MDETECT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3870 0 0 {name=l451 lab=boost}
C {lab_pin.sym} 80 3900 0 0 {name=l452 lab=loop_p}
C {lab_pin.sym} 120 3930 0 0 {name=l453 lab=vssa}
C {lab_pin.sym} 120 3900 0 0 {name=l454 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3700 0 0 {name=MDETLOAD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 3730 0 0 {name=l455 lab=boost}
C {lab_pin.sym} 80 3700 0 0 {name=l456 lab=ap_a}
C {lab_pin.sym} 120 3670 0 0 {name=l457 lab=vdda}
C {lab_pin.sym} 120 3700 0 0 {name=l458 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3900 0 0 {name=MBOOST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 3870 0 0 {name=l459 lab=vbp}
C {lab_pin.sym} 340 3900 0 0 {name=l460 lab=boost}
C {lab_pin.sym} 380 3930 0 0 {name=l461 lab=boost_d}
C {lab_pin.sym} 380 3900 0 0 {name=l462 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4100 0 0 {name=MBOOSTSRC l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 4070 0 0 {name=l463 lab=boost_d}
C {lab_pin.sym} 340 4100 0 0 {name=l464 lab=ib}
C {lab_pin.sym} 380 4130 0 0 {name=l465 lab=boost_s}
C {lab_pin.sym} 380 4100 0 0 {name=l466 lab=vssa}
C {sg13g2_pr/rppd.sym} 280 4230 0 0 {name=RBOOSTSRC w=0.5e-6 l=90e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 4200 0 0 {name=l467 lab=boost_s}
C {lab_pin.sym} 280 4260 0 0 {name=l468 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3900 0 0 {name=MBOOSTINV l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 3870 0 0 {name=l469 lab=boost_b}
C {lab_pin.sym} 600 3900 0 0 {name=l470 lab=boost}
C {lab_pin.sym} 640 3930 0 0 {name=l471 lab=vssa}
C {lab_pin.sym} 640 3900 0 0 {name=l472 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3700 0 0 {name=MBOOSTLOAD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 3730 0 0 {name=l473 lab=boost_b}
C {lab_pin.sym} 600 3700 0 0 {name=l474 lab=ap_a}
C {lab_pin.sym} 640 3670 0 0 {name=l475 lab=vdda}
C {lab_pin.sym} 640 3700 0 0 {name=l476 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3700 0 0 {name=MHOLDSET l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 3730 0 0 {name=l477 lab=hold}
C {lab_pin.sym} 860 3700 0 0 {name=l478 lab=boost_b}
C {lab_pin.sym} 900 3670 0 0 {name=l479 lab=vdda}
C {lab_pin.sym} 900 3700 0 0 {name=l480 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3900 0 0 {name=MHOLDBLEED l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 3870 0 0 {name=l481 lab=hold}
C {lab_pin.sym} 860 3900 0 0 {name=l482 lab=ib}
C {lab_pin.sym} 900 3930 0 0 {name=l483 lab=vssa}
C {lab_pin.sym} 900 3900 0 0 {name=l484 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1140 3830 0 0 {name=CHOLD model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3800 0 0 {name=l485 lab=hold}
C {lab_pin.sym} 1140 3860 0 0 {name=l486 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MHOLDINV l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 3870 0 0 {name=l487 lab=hold_b}
C {lab_pin.sym} 1380 3900 0 0 {name=l488 lab=hold}
C {lab_pin.sym} 1420 3930 0 0 {name=l489 lab=vssa}
C {lab_pin.sym} 1420 3900 0 0 {name=l490 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3700 0 0 {name=MHOLDLOAD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 3730 0 0 {name=l491 lab=hold_b}
C {lab_pin.sym} 1380 3700 0 0 {name=l492 lab=ap_a}
C {lab_pin.sym} 1420 3670 0 0 {name=l493 lab=vdda}
C {lab_pin.sym} 1420 3700 0 0 {name=l494 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 3900 0 0 {name=MRESETP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 3870 0 0 {name=l495 lab=zero_p}
C {lab_pin.sym} 1640 3900 0 0 {name=l496 lab=hold}
C {lab_pin.sym} 1680 3930 0 0 {name=l497 lab=vpark}
C {lab_pin.sym} 1680 3900 0 0 {name=l498 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 3700 0 0 {name=MRESETP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 3730 0 0 {name=l499 lab=zero_p}
C {lab_pin.sym} 1640 3700 0 0 {name=l500 lab=hold_b}
C {lab_pin.sym} 1680 3670 0 0 {name=l501 lab=vpark}
C {lab_pin.sym} 1680 3700 0 0 {name=l502 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3900 0 0 {name=MRESETN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3870 0 0 {name=l503 lab=zero_n}
C {lab_pin.sym} 1900 3900 0 0 {name=l504 lab=hold}
C {lab_pin.sym} 1940 3930 0 0 {name=l505 lab=vpark}
C {lab_pin.sym} 1940 3900 0 0 {name=l506 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3700 0 0 {name=MRESETN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3730 0 0 {name=l507 lab=zero_n}
C {lab_pin.sym} 1900 3700 0 0 {name=l508 lab=hold_b}
C {lab_pin.sym} 1940 3670 0 0 {name=l509 lab=vpark}
C {lab_pin.sym} 1940 3700 0 0 {name=l510 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3900 0 0 {name=MFOLLOW l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 3870 0 0 {name=l511 lab=vdda}
C {lab_pin.sym} 2180 3900 0 0 {name=l512 lab=loop_n}
C {lab_pin.sym} 2220 3930 0 0 {name=l513 lab=vbn}
C {lab_pin.sym} 2220 3900 0 0 {name=l514 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 3900 0 0 {name=MCLAMP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2480 3930 0 0 {name=l515 lab=vbn}
C {lab_pin.sym} 2440 3900 0 0 {name=l516 lab=vbp}
C {lab_pin.sym} 2480 3870 0 0 {name=l517 lab=vpark}
C {lab_pin.sym} 2480 3900 0 0 {name=l518 lab=vpark}
