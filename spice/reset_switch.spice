.subckt reset_switch xa ya xb yb rst rst_b vdda vssa

* plate-to-plate reset, about 2.5 kOhm at ss, 85 C, 1.62 V and 2.0 kOhm at ss, -40 C, 1.62 V, 1.1 kOhm at tt and
* 1.5 kOhm at ff, 85 C, 1.62 V, with both plates at 0.6 V
* The reset puts the op-amp in unity feedback with nothing but the summing nodes' own capacitance on its inputs,
* the op-amp's highest feedback factor. At the reset loop's crossover (130 to 180 MHz) the switch is no lower than
* the 0.82 pF capacitor it shorts (about 1.2 kOhm there), so the capacitor carries much of the feedback: against
* 1.4/0.15 um switches these lift pm_dm in the reset by about 1.1 degrees at ff, 85 C, 1.62 V with low passives.
* Narrower still, the reset leaves the previous period on Cf: 1.0/0.15 um read a period memory of +1.08% at ss,
* 85 C, 1.62 V, against -0.17% with these and -0.43% with 1.4/0.15 um.
xmrstan xa rst ya vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ about 2.5 kOhm at ss, 85 C, 1.62 V
xmrstap xa rst_b ya vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ charge balance, about the nmos gate area
xmrstbn xb rst yb vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmrstbp xb rst_b yb vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends reset_switch
