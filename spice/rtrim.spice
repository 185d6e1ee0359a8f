.subckt rtrim in out vcm conn conn_b tovcm tovcm_b trim0 trim1 trim2 trim3 vdda vssa

* tapped res_high_po string; with the 1 kOhm source and about 0.6 kOhm of switches
* tap c gives 95.5 kOhm / 1.038^c in all, 16 geometric steps of 3.8% spanning 1.75 : 1
* 471.0 ohm/um of body plus 526 ohm of head per piece, read from the kit model at tt
* w = 0.69 um keeps the string's capacitance to substrate a quarter of what 1.41 um gives for the same
* resistance: a slower string carries part of each chip's current into the next one, which costs gain on every
* sign change of the line and stretches the trim steps
xrbase0 in s0 vssa sky130_fd_pr__res_high_po w=0.69 l=27.01 $ a quarter of the 53 kOhm to tap 15
xrbase1 s0 s1 vssa sky130_fd_pr__res_high_po w=0.69 l=27.01 $ a quarter of the 53 kOhm to tap 15
xrbase2 s1 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=27.01 $ a quarter of the 53 kOhm to tap 15
xrbase3 s2 t15 vssa sky130_fd_pr__res_high_po w=0.69 l=27.01 $ a quarter of the 53 kOhm to tap 15
xrstep14 t15 t14 vssa sky130_fd_pr__res_high_po w=0.69 l=3.29 $ 2.07 kOhm, tap 15 to tap 14
xrstep13 t14 t13 vssa sky130_fd_pr__res_high_po w=0.69 l=3.45 $ 2.15 kOhm, tap 14 to tap 13
xrstep12 t13 t12 vssa sky130_fd_pr__res_high_po w=0.69 l=3.63 $ 2.23 kOhm, tap 13 to tap 12
xrstep11 t12 t11 vssa sky130_fd_pr__res_high_po w=0.69 l=3.81 $ 2.32 kOhm, tap 12 to tap 11
xrstep10 t11 t10 vssa sky130_fd_pr__res_high_po w=0.69 l=4.00 $ 2.41 kOhm, tap 11 to tap 10
xrstep9 t10 t9 vssa sky130_fd_pr__res_high_po w=0.69 l=4.19 $ 2.50 kOhm, tap 10 to tap 9
xrstep8 t9 t8 vssa sky130_fd_pr__res_high_po w=0.69 l=4.39 $ 2.59 kOhm, tap 9 to tap 8
xrstep7 t8 t7 vssa sky130_fd_pr__res_high_po w=0.69 l=4.60 $ 2.69 kOhm, tap 8 to tap 7
xrstep6 t7 t6 vssa sky130_fd_pr__res_high_po w=0.69 l=4.82 $ 2.80 kOhm, tap 7 to tap 6
xrstep5 t6 t5 vssa sky130_fd_pr__res_high_po w=0.69 l=5.04 $ 2.90 kOhm, tap 6 to tap 5
xrstep4 t5 t4 vssa sky130_fd_pr__res_high_po w=0.69 l=5.28 $ 3.01 kOhm, tap 5 to tap 4
xrstep3 t4 t3 vssa sky130_fd_pr__res_high_po w=0.69 l=5.52 $ 3.13 kOhm, tap 4 to tap 3
xrstep2 t3 t2 vssa sky130_fd_pr__res_high_po w=0.69 l=5.77 $ 3.24 kOhm, tap 3 to tap 2
xrstep1 t2 t1 vssa sky130_fd_pr__res_high_po w=0.69 l=6.04 $ 3.37 kOhm, tap 2 to tap 1
xrstep0 t1 t0 vssa sky130_fd_pr__res_high_po w=0.69 l=6.31 $ 3.50 kOhm, tap 1 to tap 0

* static trim complements
xmtn0 trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmtp0 trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum, static
xmtn1 trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmtp1 trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum, static
xmtn2 trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmtp2 trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum, static
xmtn3 trim3_b trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmtp3 trim3_b trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum, static

* binary tap tree, one level per trim bit
* lvt nmos alone, since every tap sits within 40 mV of vcm; 8/0.15 is about 0.1 kOhm each at ss, -40 C, 1.62 V
xmsel0_0 t0 trim0_b m0_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_1 t1 trim0 m0_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_2 t2 trim0_b m0_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_3 t3 trim0 m0_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_4 t4 trim0_b m0_2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_5 t5 trim0 m0_2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_6 t6 trim0_b m0_3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_7 t7 trim0 m0_3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_8 t8 trim0_b m0_4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_9 t9 trim0 m0_4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_10 t10 trim0_b m0_5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_11 t11 trim0 m0_5 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_12 t12 trim0_b m0_6 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_13 t13 trim0 m0_6 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_14 t14 trim0_b m0_7 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel0_15 t15 trim0 m0_7 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_0 m0_0 trim1_b m1_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_1 m0_1 trim1 m1_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_2 m0_2 trim1_b m1_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_3 m0_3 trim1 m1_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_4 m0_4 trim1_b m1_2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_5 m0_5 trim1 m1_2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_6 m0_6 trim1_b m1_3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel1_7 m0_7 trim1 m1_3 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel2_0 m1_0 trim2_b m2_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel2_1 m1_1 trim2 m2_0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel2_2 m1_2 trim2_b m2_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel2_3 m1_3 trim2 m2_1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel3_0 m2_0 trim3_b r vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm
xmsel3_1 m2_1 trim3 r vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in series stay under 0.5 kOhm

* blank pair: the resistor end goes to the summing node (conn) or to vcm (tovcm); both on holds the summing node at vcm
xmcn r conn out vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kOhm at the worst node
xmcp r conn_b out vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the nmos charge on the floating summing node
xmvn r tovcm vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the connect switch
xmvp r tovcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the connect switch

cw_r r vssa 10f $ wire load estimate
cw_out out vssa 15f $ wire load estimate, summing node route
.ends rtrim
