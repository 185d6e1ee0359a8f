.subckt reset_switch xa ya xb yb rst rst_b vdda vssa

* plate-to-plate reset, about 1.5 kOhm at ss, -40 C, 1.62 V and 0.9 kOhm at tt with both plates at 0.6 V
* The reset puts the op-amp in unity feedback with nothing but the summing nodes' own capacitance on its inputs,
* the op-amp's highest feedback factor. At the reset loop's crossover (150 to 200 MHz) the switch is no lower than
* the 0.82 pF capacitor it shorts (about 1 kOhm there), so the capacitor still carries much of the feedback and the
* loop keeps about 10 degrees more margin than with 0.3 kOhm switches, and about 4 more than with 1.1 kOhm; R x Cf of
* about 1.2 ns leaves the 10 ns reset eight time constants.
xmrstan xa rst ya vssa sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ about 1.5 kOhm at ss, -40 C, 1.62 V
xmrstap xa rst_b ya vdda sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ charge balance, the nmos gate area
xmrstbn xb rst yb vssa sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xmrstbp xb rst_b yb vdda sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends reset_switch
