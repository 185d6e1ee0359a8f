# code to blank matching
# blank leaves a reset flop like the code's, since the set flops are not used, and passes a NAND gate with the reset
# flop and a port buffer. A buf_2 between the code flop and the port, the cell of the other port buffers, leaves the
# code ahead of the blank by about the NAND gate (0.07 ns at ss_n40C_1v60 and 0.04 ns at ff_n40C_1v95). It is
# placed once the supplies are connected and marked dont-touch, so that no repair removes it; the code port then
# gets no output buffer of its own.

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

set delay [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__buf_2] code_match]
[$delay findITerm A] connect $flop_net
[$delay findITerm X] connect $port_net

global_connect
$delay setDoNotTouch 1
