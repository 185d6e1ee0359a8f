.subckt swap a b p n straight straight_b cross cross_b vdda vssa

* the swap between the X plates (a, b) and the summing nodes (p, n); swap_out is the wider one on the Y plates
* straight: a to p, b to n
* the lvt nmos carries the signal at vcm = 0.6 V; 4/0.15 gives about 0.3 kOhm at ss, -40 C, 1.62 V and 0.7 V on the node
xmsan a straight p vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5 kOhm at the worst node
xmsbn b straight n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5 kOhm at the worst node
* the pmos is nearly off at 0.6 V but lowers the on resistance at the fast corner with 1.62 V; its drive turns it
* off after the nmos, because its channel charge follows the output voltage
xmsap a straight_b p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the nmos width, small plate load
xmsbp b straight_b n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the nmos width, small plate load

* crossed: a to n, b to p
xmcan a cross n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as straight, so both states load alike
xmcbn b cross p vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as straight
xmcap a cross_b n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as straight
xmcbp b cross_b p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as straight
.ends swap
