.subckt swap_out a b p n straight straight_b cross cross_b vdda vssa

* the swap between the Y plates (a, b) and the op-amp outputs (p, n); the same network as swap with wider nmos
* straight: a to p, b to n
* Its on resistance sits in the op-amp's feedback path with the plate and latch capacitance behind it, and its lag at
* crossover counts most in the reset, where the op-amp has its highest feedback factor: 8/0.15 in place of 4/0.15 lifts
* pm_dm there by about 3 degrees at ff, 85 C, 1.62 V with low passives. The Y plates are driven by the outputs, so
* the wider devices' charge does not reach the summing nodes, and the gain moves by about 0.5% or less.
xmsan a straight p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.3 kOhm at ss, 85 C, 1.62 V with 0.6 V on both sides, two rows of 4 um
xmsbn b straight n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmsan
* the pmos is nearly off at 0.6 V but lowers the on resistance at the fast corner with 1.62 V; its drive turns it
* off after the nmos, because its channel charge follows the output voltage
xmsap a straight_b p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in swap; it adds little at 0.6 V, so only the nmos is wider
xmsbp b straight_b n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in swap

* crossed: a to n, b to p
xmcan a cross n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as straight, so both states load alike
xmcbn b cross p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as straight
xmcap a cross_b n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as straight
xmcbp b cross_b p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as straight
.ends swap_out
