.subckt rtrim in out vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda vssa

* tapped res_high_po string; with the 1 kOhm source and about 0.6 kOhm of switches
* tap c gives 85.4 kOhm / 1.038^c in all, 16 geometric steps of 3.8% spanning 1.75 : 1, but for the top and bottom below
* the top was set from the gains of the extracted core measured at every code, so that code 15 at ss_cold and
* code 0 at ff_hot passed 16 by the same 0.5% at 27 C and 1.8 V (doc/gain_codes.md); every piece is now 2.06%
* longer in resistance, because the op-amp's faster flip settling (Miller capacitors of 13 x 13 um) raised the
* trimmed gains at 27 C and 1.8 V to 16.40 at ff_hot's code 0 and about 16.49 at ss_cold's code 15
* The last step is short. Blanking chip 0 lowered every gain by about 1.3%, and ff_hot's code 0 then sat 1% under
* 16 and code 1 2.6% over it, while ss_cold's code 15 has no room to rise across supply and temperature. Code 0
* alone is raised by 2%, which moves ff_hot onto it and leaves every other code as it was.
* The top is uneven too. One static code serves every channel, and at ss_cold channel 1 reads 1.2% over channel 4,
* so code 15 put channel 1 at 16.35 at 27 C, while for ff transistors with high passives the procedure's model put
* code 15 2.7% under 16 at 27 C and the gain sat at the gain_pvt limit at 85 C, 1.98 V. Code 14 now gives 1.1% less
* gain than code 15 gave, so ss_cold takes code 14, and code 15 1.5% more, for the fast corner with high passives;
* the steps from tap 15 to tap 14 (2.6%) and on to tap 9 (4.4% each) leave tap 9 and every code under it in place.
* 471.0 ohm/um of body plus 526 ohm of head per piece, read from the kit model at tt
* w = 0.69 um keeps the string's capacitance to substrate a quarter of what 1.41 um gives for the same
* resistance: a slower string carries part of each chip's current into the next one, which costs gain on every
* sign change of the line and stretches the trim steps
xrbase0 in s0 vssa sky130_fd_pr__res_high_po w=0.69 l=23.56 $ a quarter of the 46.5 kOhm to tap 15
xrbase1 s0 s1 vssa sky130_fd_pr__res_high_po w=0.69 l=23.56
xrbase2 s1 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=23.56
xrbase3 s2 t15 vssa sky130_fd_pr__res_high_po w=0.69 l=23.56
xrstep14 t15 t14 vssa sky130_fd_pr__res_high_po w=0.69 l=1.51 $ 1.24 kOhm, tap 15 to tap 14, a step of 2.6%
xrstep13 t14 t13 vssa sky130_fd_pr__res_high_po w=0.69 l=3.45 $ 2.15 kOhm, tap 14 to tap 13, a step of 4.4%
xrstep12 t13 t12 vssa sky130_fd_pr__res_high_po w=0.69 l=3.65 $ 2.25 kOhm, tap 13 to tap 12, 4.4%
xrstep11 t12 t11 vssa sky130_fd_pr__res_high_po w=0.69 l=3.85 $ 2.34 kOhm, tap 12 to tap 11, 4.4%
xrstep10 t11 t10 vssa sky130_fd_pr__res_high_po w=0.69 l=4.07 $ 2.44 kOhm, tap 11 to tap 10, 4.4%
xrstep9 t10 t9 vssa sky130_fd_pr__res_high_po w=0.69 l=4.28 $ 2.54 kOhm, tap 10 to tap 9, 4.4%
xrstep8 t9 t8 vssa sky130_fd_pr__res_high_po w=0.69 l=3.81 $ 2.32 kOhm, tap 9 to tap 8
xrstep7 t8 t7 vssa sky130_fd_pr__res_high_po w=0.69 l=3.99 $ 2.41 kOhm, tap 8 to tap 7
xrstep6 t7 t6 vssa sky130_fd_pr__res_high_po w=0.69 l=4.19 $ 2.50 kOhm, tap 7 to tap 6
xrstep5 t6 t5 vssa sky130_fd_pr__res_high_po w=0.69 l=4.39 $ 2.59 kOhm, tap 6 to tap 5
xrstep4 t5 t4 vssa sky130_fd_pr__res_high_po w=0.69 l=4.61 $ 2.70 kOhm, tap 5 to tap 4
xrstep3 t4 t3 vssa sky130_fd_pr__res_high_po w=0.69 l=4.82 $ 2.80 kOhm, tap 4 to tap 3
xrstep2 t3 t2 vssa sky130_fd_pr__res_high_po w=0.69 l=5.04 $ 2.90 kOhm, tap 3 to tap 2
xrstep1 t2 t1 vssa sky130_fd_pr__res_high_po w=0.69 l=5.28 $ 3.01 kOhm, tap 2 to tap 1
xrstep0 t1 t0 vssa sky130_fd_pr__res_high_po w=0.69 l=1.94 $ 1.44 kOhm, tap 1 to tap 0, a step of 1.7%

* tap switches, one from each tap to r, gated by the static decode
* lvt nmos alone, since every tap sits within 40 mV of vcm; the selected tap carries one switch and each other tap one off junction
xmtap0 t0 sel0 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 kOhm at ss, -40 C, 1.62 V, 0.7% of the string
xmtap1 t1 sel1 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap2 t2 sel2 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap3 t3 sel3 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap4 t4 sel4 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap5 t5 sel5 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap6 t6 sel6 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap7 t7 sel7 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap8 t8 sel8 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap9 t9 sel9 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap10 t10 sel10 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap11 t11 sel11 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap12 t12 sel12 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap13 t13 sel13 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap14 t14 sel14 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtap15 t15 sel15 r vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* blank pair: the resistor end goes to the summing node (conn) or to vcm (tovcm); both on holds the summing node at vcm
xmcn r conn out vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kOhm at the worst node
xmcp r conn_b out vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the nmos charge on the floating summing node
xmvn r tovcm vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the connect switch
xmvp r tovcm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the connect switch
.ends rtrim
