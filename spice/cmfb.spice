* differential-difference pair comparing the output common mode with vcm; cmc is a diode
* node that rises when the outputs fall

.subckt cmfb outp outn vcm cmc ibp vdda vssa

* The tails' vsd runs from 0.2 v at ss cold to 0.9 v at ff hot, and a percent of tail current error moves the
* output common mode by about 1.4 mv, so the tails and their diode are long. Keep l at 3 or less, because the
* 10 ua bias must charge their gates within 300 ns of the supply ramp.
xbp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 10 ua diode, wide for tail headroom, l=3 so the tails track it over their vsd range
xtailsp sensp ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 10 ua per device, vsd 0.2 v left at 1.62 v cold
xtailrp refp ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xtailsp
xtailsn sensn ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xtailsp
xtailrn refn ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xtailsp

* The output-side devices are pmos, so outputs stuck at vdda cut them off and cmc falls
* to zero, which releases the fold nodes of the ota whatever its input pair does.
* A light degeneration keeps each pair linear over the swing while leaving most of its gm,
* because the loop's dc gain sets how far a fold-current error moves the output common mode.
xsensp cmc outp sensp sensp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ l=1 for linearity over +/-0.1 v, wide for headroom at 1.62 v cold
xrefp q vcm refp refp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsensp
xsensn cmc outn sensn sensn sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsensp
xrefn q vcm refn refn sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsensp
xdegp sensp refp vssa sky130_fd_pr__res_high_po w=0.35 l=8 $ about 8 kohm
xdegn sensn refn vssa sky130_fd_pr__res_high_po w=0.35 l=8 $ matched to xdegp

* Any ratio error between this diode and the ota fold sinks shifts the output common mode
* by about 5 mv per percent. The cascode holds the diode drain at the fold-node voltage, so the
* diode and the sinks see the same vds at every corner; its l matches the sinks and w is 2/7 of
* theirs less 3%, which makes up for the fixed sinks, whose vds stays well under that of their reference.
xdiode cmd cmc vssa vssa sky130_fd_pr__nfet_01v8 w=3.88 l=0.5 ad=1.125 as=1.125 pd=8.34 ps=8.34 $ 20 ua
xcasc cmc vbc cmd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ota fold cascode at half its current
xdump q q vssa vssa sky130_fd_pr__nfet_01v8 w=3.88 l=0.5 ad=1.125 as=1.125 pd=8.34 ps=8.34 $ matches the gate voltage of xdiode

* cascode bias, as the ota's
xbcp vbc ibp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 5 ua
xbcn vbc vbc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to the ota's xbnc
.ends cmfb
