.subckt latch ya xa yb xb strobe clear q qb vdda vssa

* clear and strobe
xclr_n clear_b clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clear inverter, static
xclr_p clear_b clear vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear inverter, static
xsb_n1 strobe_b strobe sb_mid vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strobe_b gate drives the 48 um tail
xsb_n2 sb_mid clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear holds the latch precharged
xsb_p1 strobe_b strobe vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast tail turn-on
xsb_p2 strobe_b clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clear holds the latch precharged

* strongarm: two pmos input pairs summed on each drain
xtail tail strobe_b vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48 um tail: decision within 1 ns at 1 mV at ss, -40 C, 1.62 V
* each input device is eight fingers sharing drains, so the drain area is half the source area
xin_ya drain_left ya tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ 100/0.5 um, 50 um2: offset 12 mV at 3 sigma over both pairs
xin_yb drain_right yb tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ matched to xin_ya
xin_xb drain_left xb tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ matched to xin_ya
xin_xa drain_right xa tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ matched to xin_ya

* regeneration
xcp_l out_left out_right drain_left vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pmos cross pair, regeneration above the input pairs limits kickback
xcp_r out_right out_left drain_right vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xcp_l
xcn_l out_left out_right vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nmos cross pair, l = 0.3 um for matching
xcn_r out_right out_left vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xcn_l

* precharge while strobe is low
xrd_l drain_left strobe_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge of the pair drains
xrd_r drain_right strobe_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrd_l
xro_l out_left strobe_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge of the outputs
xro_r out_right strobe_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xro_l

* output inverters
xinv_ln reset_b out_left vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter, small load on the latch
xinv_lp reset_b out_left vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter
xinv_rn set_b out_right vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinv_ln
xinv_rp set_b out_right vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xinv_lp

* sr latch: q = nand(set_b, qb), qb = nand(reset_b, q, clear_b)
xq_n1 q set_b q_mid vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch, drives the sequencer input
xq_n2 q_mid qb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch
xq_p1 q set_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch
xq_p2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch
xqb_n1 qb reset_b qb_mid1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-input nand, stacked nmos widened
xqb_n2 qb_mid1 q qb_mid2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-input nand
xqb_n3 qb_mid2 clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear
xqb_p1 qb reset_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch
xqb_p2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sr latch
xqb_p3 qb clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clear

cw_tail tail vssa 5f $ wire load estimate
cw_drain_left drain_left vssa 5f $ wire load estimate
cw_drain_right drain_right vssa 5f $ wire load estimate
cw_out_left out_left vssa 4f $ wire load estimate
cw_out_right out_right vssa 4f $ wire load estimate
cw_strobe_b strobe_b vssa 5f $ wire load estimate
cw_q q vssa 3f $ wire load estimate
cw_qb qb vssa 3f $ wire load estimate
.ends latch
