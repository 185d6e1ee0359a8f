startup: output common mode after the supply ramp and after the outputs are forced to vdda
* 1 us supply ramp, ibias 100 ns after it, the sequencer held in reset (blank, reset and clear high) until the
* first period at 2.5 us; from 1.5 us to 1.6 us the ota outputs and the summing nodes are tied to vdda
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/swap.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.include ../tests/cases/startup_controls.spice
.param vdd=1.8

* supplies ramp together
vdda vdda 0 pwl(0 0 1u {vdd})
vccd vccd 0 pwl(0 0 1u {vdd})
vcmsource vcm_source 0 0.6
rvcm vcm_source vcm 100
cvcm vcm 0 10p
iibias vdda ibias pwl(0 0 1.1u 0 1.11u 10u)
ribias vdda ibias 10meg

* quiet line through 1 kOhm per side
vlinep linep 0 0.6
vlinen linen 0 0.6
rlinep linep inp 1k
rlinen linen inn 1k

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

xbufcode code_in 0 0 vccd vccd code sky130_fd_sc_hd__buf_4
xbufblank blank_in 0 0 vccd vccd blank sky130_fd_sc_hd__buf_4
xbufreset reset_in 0 0 vccd vccd reset sky130_fd_sc_hd__buf_4
xbufstrobe strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_4
xbufclear clear_in 0 0 vccd vccd clear sky130_fd_sc_hd__buf_4

xbias ibias ib_ota ib_cmfb vdda 0 bias
xcore inp inn vcm trim0 trim1 trim2 trim3 code blank reset clear ib_ota ib_cmfb xa ya xb yb vdda 0 core
xlatch yb xb ya xa strobe clear decision decision_b vdda 0 latch

* forcing the locked state: bench switches of 10 ohm tie the outputs and the summing nodes to vdda for 100 ns
vforce force 0 pwl(0 0 1.5u 0 1.501u 1 1.6u 1 1.601u 0)
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e12
sforceop vdda xcore.outp force 0 forcing
sforceon vdda xcore.outn force 0 forcing
sforcesa vdda xcore.suma force 0 forcing
sforcesb vdda xcore.sumb force 0 forcing

.option klu
.tran 0.2n 2600n
.save v(xcore.outp) v(xcore.outn)
.meas tran forced_level max par('(v(xcore.outp)+v(xcore.outn))/2') from=1.55u to=1.6u
.meas tran ramp_settled when par('abs((v(xcore.outp)+v(xcore.outn))/2-0.6)')=0.02 cross=last from=0.5u to=1.5u
.meas tran forced_settled when par('abs((v(xcore.outp)+v(xcore.outn))/2-0.6)')=0.02 cross=last from=1.6u to=2.55u
.meas tran settle_ns param='max(ramp_settled-1u, forced_settled-1.6u)/1n'
.end
