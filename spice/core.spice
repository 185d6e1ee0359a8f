.subckt core inp inn vcm trim0 trim1 trim2 trim3 code blank reset clear ib_ota ib_cmfb xa ya xb yb vdda vssa

* input resistors and blank pairs
xrtrima inp suma vcm conn conn_b tovcm tovcm_b trim0 trim1 trim2 trim3 vdda vssa rtrim
xrtrimb inn sumb vcm conn conn_b tovcm tovcm_b trim0 trim1 trim2 trim3 vdda vssa rtrim

* swap networks
* straight: cf_a from suma to outp, cf_b from sumb to outn; crossed exchanges the two capacitors
xswapx xa xb suma sumb straight straight_b cross cross_b vdda vssa swap
xswapy ya yb outp outn straight straight_b cross cross_b vdda vssa swap

* integrating capacitors, top plate on the summing side, bottom plate on the driven side
xcfa xa ya sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.812 pF typical, r cf of 58 ns with 72 kOhm
xcfb xb yb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to cf_a

* plate-to-plate reset, 0.3 kOhm at the worst node
xmrstan xa rst ya vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 kOhm at ss, -40 C, 1.62 V
xmrstap xa rst_b ya vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charge balance
xmrstbn xb rst yb vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to side a
xmrstbp xb rst_b yb vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to side a

* op-amp: suma is the inverting input
xota sumb suma outp outn cmc ib_ota vdda vssa ota
xcmfb outp outn vcm cmc ib_cmfb vdda vssa cmfb

xdrv code blank reset clear straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b vdda vssa switchdrv

cw_xa xa vssa 20f $ wire load estimate, plate to latch
cw_xb xb vssa 20f $ wire load estimate, plate to latch
cw_ya ya vssa 20f $ wire load estimate, plate to latch
cw_yb yb vssa 20f $ wire load estimate, plate to latch
cw_outp outp vssa 15f $ wire load estimate
cw_outn outn vssa 15f $ wire load estimate
.ends core
