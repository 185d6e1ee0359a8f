# code to blank matching
# blank leaves a set flop behind a clock inverter and an OR gate with the reset flop, so the code would lead it by
# about 0.9 ns at ss_n40C_1v60 and 0.2 ns at ff_n40C_1v95. A clkdlybuf4s50_1 (0.95 and 0.35 ns) between the code
# flop and the port follows that gap across corners. It is placed once the supplies are connected and marked
# dont-touch, so that no repair removes it; the code port then gets no output buffer of its own.
set block [ord::get_db_block]
set db [ord::get_db]

set port_net [[$block findBTerm code] getNet]
set drivers [$port_net getITerms]
if {[llength $drivers] != 1} {
    error "code net has [llength $drivers] cell pins, expected its flop alone"
}
set flop_net [odb::dbNet_create $block code_flop]
set driver [lindex $drivers 0]
$driver disconnect
$driver connect $flop_net

set delay [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__clkdlybuf4s50_1] code_match]
[$delay findITerm A] connect $flop_net
[$delay findITerm X] connect $port_net

global_connect
$delay setDoNotTouch 1
