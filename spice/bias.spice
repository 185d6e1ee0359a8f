.subckt bias ibias ib_ota ib_cmfb vdda vssa

* reference diode, 10 uA from the ibias pin
* long channel for output resistance and a vgs near 0.75 V at 10 uA, which leaves the pin 0.5 V or more of headroom
xmref ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA at about 0.2 V of overdrive

* 1:1 mirrors drawing 10 uA out of each block's own pmos diode
* separate instances so each output keeps its own mismatch
xmota ib_ota ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the reference
xmcmfb ib_cmfb ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the reference

* ibias is fed from off the block, so the gate line sees the pad route
cw_ibias ibias vssa 50f $ wire load estimate, pad route
cw_ota ib_ota vssa 20f $ wire load estimate
cw_cmfb ib_cmfb vssa 20f $ wire load estimate
.ends bias
