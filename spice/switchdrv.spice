.subckt switchdrv code blank reset clear straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b vdda vssa

* code delay
* the code and the blank leave the sequencer on the same falling edge; six slow inverters hold the swap about
* 0.5 ns (tt) behind the blank, so a code that leads the blank by up to 0.3 ns still swaps only once the resistors are off
xmndl0 cdl0 code vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
xmpdl0 cdl0 code vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel for delay
xmndl1 cdl1 cdl0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdl1 cdl1 cdl0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndl2 cdl2 cdl1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdl2 cdl2 cdl1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndl3 cdl3 cdl2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdl3 cdl3 cdl2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndl4 cdl4 cdl3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdl4 cdl4 cdl3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndl5 coded cdl4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdl5 coded cdl4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmncdb coded_b coded vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ gate input
xmpcdb coded_b coded vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate input

* swap phases, break before make
* each nor waits for the other phase's nmos drive to fall, and each pmos drive is taken from its nmos drive
* so that the pmos devices turn off after the nmos ones. A pmos that turns off first drops a channel charge that
* follows the output voltage while the plates are still joined to the summing nodes, and each swap then adds a
* share of the held charge (alpha above one).
xmnnosa straight_pre coded_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmnnosb straight_pre cross vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmpnosa nos_mid coded_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmpnosb straight_pre cross nos_mid vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmnnoca cross_pre coded vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmnnocb cross_pre straight vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmpnoca noc_mid coded vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmpnocb cross_pre straight noc_mid vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmnsm straight_mid straight_pre vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ buffer to the nmos drive
xmpsm straight_mid straight_pre vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmns straight straight_mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four nmos gates, about 40 fF
xmps straight straight_mid vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four nmos gates, about 40 fF
xmnsb straight_b straight vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four pmos gates
xmpsb straight_b straight vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four pmos gates
xmncm cross_mid cross_pre vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpcm cross_mid cross_pre vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnc cross cross_mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpc cross cross_mid vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmncb cross_b cross vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpcb cross_b cross vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* blank pair, break before make
xmnblb blank_b blank vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ gate input
xmpblb blank_b blank vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate input
xmnnova tovcm_pre blank_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmnnovb tovcm_pre conn_nov vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmpnova nov_mid blank_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmpnovb tovcm_pre conn_nov nov_mid vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmnnooa conn_pre blank vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmnnoob conn_pre tovcm vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap gate
xmpnooa noo_mid blank vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmpnoob conn_pre tovcm noo_mid vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap gate
xmnvb tovcm_b tovcm_pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two blank switches
xmpvb tovcm_b tovcm_pre vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two blank switches
xmnv tovcm tovcm_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two blank switches
xmpv tovcm tovcm_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two blank switches
xmnonb conn_nov_b conn_pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmponb conn_nov_b conn_pre vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnon conn_nov conn_nov_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ non-overlap feedback only
xmpon conn_nov conn_nov_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ non-overlap feedback only
* while clear is high the summing nodes are held at vcm through both switches of each pair
xmnclb clear_b clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static during operation
xmpclb clear_b clear vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static during operation
xmncnda cnd_mid conn_nov_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two blank switches
xmncndb conn clear_b cnd_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two blank switches
xmpcnda conn conn_nov_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two blank switches
xmpcndb conn clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two blank switches
xmncnb conn_b conn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two blank switches
xmpcnb conn_b conn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two blank switches

* reset drive
xmnrb rst_b reset vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two reset gates of 6 um
xmprb rst_b reset vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two reset gates of 6 um
xmnr rst rst_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two reset gates of 6 um
xmpr rst rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two reset gates of 6 um

cw_straight straight vssa 20f $ wire load estimate
cw_straight_b straight_b vssa 20f $ wire load estimate
cw_cross cross vssa 20f $ wire load estimate
cw_cross_b cross_b vssa 20f $ wire load estimate
cw_straight_mid straight_mid vssa 5f $ wire load estimate
cw_cross_mid cross_mid vssa 5f $ wire load estimate
cw_conn conn vssa 15f $ wire load estimate
cw_conn_b conn_b vssa 15f $ wire load estimate
cw_tovcm tovcm vssa 15f $ wire load estimate
cw_tovcm_b tovcm_b vssa 15f $ wire load estimate
cw_rst rst vssa 15f $ wire load estimate
cw_rst_b rst_b vssa 15f $ wire load estimate
.ends switchdrv
