.subckt correlator vdda vssa vccd vssd inp inn vcm ibias trim0 trim1 trim2 trim3 clk rst_n chan0 chan1 chan2 data valid
xsequencer clk rst_n chan0 chan1 chan2 decision code_l blank_l reset_l strobe_l clear_l data valid vccd vssd sequencer
xanalog vdda vssa vccd vssd inp inn vcm ibias trim0 trim1 trim2 trim3 code_l blank_l reset_l strobe_l clear_l decision correlator_analog
.ends correlator

.subckt correlator_analog vdda vssa vccd vssd inp inn vcm ibias trim0 trim1 trim2 trim3 code_l blank_l reset_l strobe_l clear_l decision

* kit output buffers between the sequencer and the analog switches
xbufcode code_l vssd vssd vccd vccd code sky130_fd_sc_hd__buf_4
xbufblank blank_l vssd vssd vccd vccd blank sky130_fd_sc_hd__buf_4
xbufreset reset_l vssd vssd vccd vccd reset sky130_fd_sc_hd__buf_4
xbufstrobe strobe_l vssd vssd vccd vccd strobe sky130_fd_sc_hd__buf_4
xbufclear clear_l vssd vssd vccd vccd clear sky130_fd_sc_hd__buf_4

xbias ibias ib_ota ib_cmfb vdda vssa bias
xdecode trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda vssa trimdec
xdrive code blank reset clear straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b vdda vssa switchdrv
xcore inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b ib_ota ib_cmfb xa ya xb yb vdda vssa core

* the integrator inverts, so side b goes to the latch's first pair: decision is 1 for a positive correlation
xlatch yb xb ya xa strobe clear decision decision_b vdda vssa latch

cw_code code vssd 30f $ wire load estimate, route to the core
cw_blank blank vssd 30f $ wire load estimate, route to the core
cw_reset reset vssd 30f $ wire load estimate, route to the core
cw_strobe strobe vssd 20f $ wire load estimate, route to the latch
cw_clear clear vssd 30f $ wire load estimate, route to core and latch
cw_decision decision vssd 10f $ wire load estimate, route to the sequencer
cw_xa xa vssa 20f $ wire load estimate, plate route from the core to the latch
cw_xb xb vssa 20f
cw_ya ya vssa 20f
cw_yb yb vssa 20f
.ends correlator_analog
