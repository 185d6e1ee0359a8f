* fully differential two-stage miller op-amp with a folded-cascode first stage and a
* class-ab output stage; raising cmc raises the fold sink current and pulls both outputs up

.subckt ota inp inn outp outn cmc ibp vdda vssa

* bias
* Ratioed mirrors keep one channel length per type (pmos l=2, nmos l=0.5) because the fold
* current balance sets the output common mode through the cmfb diode. Matched sinks and loads
* are single wide devices, since m copies would carry the mismatch of one finger.
xbp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua reference, l=2 for ratio accuracy over the tail vsd range
xbpn bn ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua into the nmos reference
xbn bn bn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua nmos reference, wide for the vds of xbfp at 1.62 v cold
xbpc vbnc ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 ua for the nmos cascode bias
xbnc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode puts the fold nodes about 0.23 v up
xbcn vbcp bn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua for the pmos cascode bias
xbcp vbcp vbcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode gives the loads about 0.5 v of vsd

* input pair
xtail tail ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 100 ua, wide for vsd headroom at 1.62 v cold
* Both input devices share one nwell tied to the tail, which lowers vth by the body effect and
* keeps the tail out of triode at 0.6 v input common mode.
xinp foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 um2 for offset, gm/id about 10 to 15
xinn foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xinp

* fold sinks
* The fixed part stays below the load current, so with cmc at zero the loads lift the first-stage
* outputs and the output nmos pulls both outputs down even while the input pair is cut off.
xfixp foldp bn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 ua fixed, under the 40 ua load, three times xbn; a fixed share lowers the cmfb loop gain
xfixn foldn bn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xfixp
xsinkp foldp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 ua, 3 times the cmfb diode; a lower cmfb loop gain keeps pm_cm with cc of 13 x 13 um
xsinkn foldn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsinkp

* cascodes and loads
xncp ap vbnc foldp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low fold impedance from 40 to 90 ua
xncn an vbnc foldn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xncp
xloadp lp ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 40 ua load sets the rising slew of the first stage
xloadn ln ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to xloadp
xpcp gp vbcp lp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode for first-stage gain, into the pmos output gate
xpcn gn vbcp ln vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xpcp

* class-ab output with a floating control
* The branch current runs from gp to ap through xfp and xfn, whose gates sit on diode stacks
* copying the output devices, so the loops xpout-xfp and xnout-xfn set the quiescent current
* to 40 times the stack current. xfp sits in a well on its own source and both pmos kinds are
* lvt, with l=0.35 on the floating pair, to keep the stacks clear of the rails at 1.62 v cold.
xfpp ap vbfp gp gp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xfpc; narrow, so the pmos loop's vsd error moves the quiescent current less
xfpn an vbfp gn gn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xfpp
xfnp gp vbfn ap vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice xfnc, wide for gm
xfnn gn vbfn an vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xfnp
xnoutp outp ap vssa vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ about 0.45 ma at rest, 40 times xnc, for the output pole in the reset configuration
xnoutn outn an vssa vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ matched to xnoutp
xpoutp outp gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 40 times xpc, l=0.5 for its vsd error against the copy
xpoutn outn gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to xpoutp
* The gates are tied by the floating pair at dc and by cb above a few mhz; cb charges through
* the pair in about 2 ns.
xcbp ap gp sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pf; a stiffer tie of the two output gates gives the reset configuration a degree of margin
xcbn an gn sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ matched to xcbp

* floating control bias, 10 ua a stack
xbfn vbfn ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua into the nmos stack
xfnc vbfn vbfn nc vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xfnp
xnc nc nc vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.125 l=0.5 ad=0.326 as=0.326 pd=2.83 ps=2.83 $ copy of xnoutp, 40 times narrower
xbfp vbfp bn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua out of the pmos stack
xfpc vbfp vbfp pc pc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xfpp
xpc pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xpoutp, 40 times narrower

* miller compensation
xccp outp zp sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.35 pf; the flip after each swap must settle within the blank at ss, 85 c, 1.62 v, where gm/cc is least
xccn outn zn sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ matched to xccp
xrzp zp ap vssa sky130_fd_pr__res_high_po w=0.69 l=3 $ about 1.8 kohm, left-half-plane zero near the output pole
xrzn zn an vssa sky130_fd_pr__res_high_po w=0.69 l=3 $ matched to xrzp
.ends ota
