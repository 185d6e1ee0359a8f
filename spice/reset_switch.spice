.subckt reset_switch xa ya xb yb rst rst_b vdda vssa

* plate-to-plate reset, 0.3 kOhm at the worst node
xmrstan xa rst ya vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 kOhm at ss, -40 C, 1.62 V
xmrstap xa rst_b ya vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charge balance
xmrstbn xb rst yb vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrstbp xb rst_b yb vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends reset_switch
