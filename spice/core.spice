.subckt core inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b ib_ota ib_cmfb xa ya xb yb vdda vssa

* input resistors and blank pairs
xrtrima inp suma vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda vssa rtrim
xrtrimb inn sumb vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda vssa rtrim

* swap networks
* straight: cf_a from suma to outp, cf_b from sumb to outn; crossed exchanges the two capacitors
xswapx xa xb suma sumb straight straight_b cross cross_b vdda vssa swap
xswapy ya yb outp outn straight straight_b cross cross_b vdda vssa swap_out

* integrating capacitors, top plate on the summing side, bottom plate on the driven side
* four 10 x 10 um units each, drawn as one common-centroid array of eight
xcfa xa ya sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 $ 0.824 pF typical, 1.5% over one 20 x 20 um plate from the unit edges
xcfb xb yb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4

* plate-to-plate reset
xreset xa ya xb yb rst rst_b vdda vssa reset_switch

* op-amp: suma is the inverting input
xota sumb suma outp outn cmc ib_ota vdda vssa ota
xcmfb outp outn vcm cmc ib_cmfb vdda vssa cmfb
.ends core
