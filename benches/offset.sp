offset: residual input-referred offset, a zero-input period over the gain of a second period
* channel 7, the worst of the eight at zero input without mismatch, with the trim at code 7; the gain comes
* from the first 16 chips of the second period (237.5 ns of integration with 10 mV chips), scaled to the
* 957.5 ns of a whole period
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/swap.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.include ../tests/cases/offset_stimulus.spice
.param vdd=1.8

* supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcmsource vcm_source 0 0.6
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias 10u
ribias vdda ibias 10meg

* line through 1 kOhm per side
rlinep linep inp 1k
rlinen linen inn 1k

* trim code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* switch controls through the kit output buffers
xbufcode code_in 0 0 vccd vccd code sky130_fd_sc_hd__buf_4
xbufblank blank_in 0 0 vccd vccd blank sky130_fd_sc_hd__buf_4
xbufreset reset_in 0 0 vccd vccd reset sky130_fd_sc_hd__buf_4
xbufstrobe strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_4
xbufclear clear_in 0 0 vccd vccd clear sky130_fd_sc_hd__buf_4

xbias ibias ib_ota ib_cmfb vdda 0 bias
xcore inp inn vcm trim0 trim1 trim2 trim3 code blank reset clear ib_ota ib_cmfb xa ya xb yb vdda 0 core
xlatch yb xb ya xa strobe clear decision decision_b vdda 0 latch

.option klu
.tran 0.5n 1652n
.save v(xa) v(ya) v(xb) v(yb)
.meas tran held_zero find par('v(yb)-v(xb)-v(ya)+v(xa)') at=1327.4n
.meas tran held_signal find par('v(yb)-v(xb)-v(ya)+v(xa)') at=1647.4n
.meas tran gain param='held_signal/10m*957.5/237.5'
.meas tran offset_mv param='1000*held_zero/gain'
.end
