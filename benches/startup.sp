startup: output common mode after the supply ramp and after the outputs are forced to vdda
* 1 us supply ramp, ibias 100 ns after it, the sequencer held in reset (blank, reset and clear high) until the
* first period at 2.5 us; from 1.5 us to 1.6 us the ota outputs and the summing nodes are tied to vdda
* settling is read before the first period starts, whose reset release moves the common mode on its own; the
* common mode 90 ns into that period is printed beside it
* the supply current and the common-mode error are averaged over the last 100 ns before the forcing and before
* the first period, with the reset held
.include ../spice/correlator.spice
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/trimdec.spice
.include ../spice/swap.spice
.include ../spice/swap_out.spice
.include ../spice/reset_switch.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.include ../tests/cases/startup_controls.spice
.param vdd=1.8
.param ramp=1u
.param bias_delay=1.1u
.include ../benches/common.spice

* quiet line
vlinep linep 0 0.6
vlinen linen 0 0.6

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog

vforce force 0 pwl(0 0 1.5u 0 1.501u 1 1.6u 1 1.601u 0)
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e12
sforceop vdda xanalog.xcore.outp force 0 forcing
sforceon vdda xanalog.xcore.outn force 0 forcing
sforcesa vdda xanalog.xcore.suma force 0 forcing
sforcesb vdda xanalog.xcore.sumb force 0 forcing

.option klu
* steps of 0.1 ns at most: longer ones leave the reset and swap switches ringing in the trapezoidal rule
.tran 0.5n 2600n 0 0.1n
.save v(xanalog.xcore.outp) v(xanalog.xcore.outn) i(vdda)
.meas tran forced_level max par('(v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2') from=1.55u to=1.6u
.meas tran ramp_settled when par('abs((v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2-0.6)')=0.02 cross=last from=0.5u to=1.5u
.meas tran forced_settled when par('abs((v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2-0.6)')=0.02 cross=last from=1.6u to=2.45u
.meas tran first_period_cm_mv find par('1000*((v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2-0.6)') at=2.59u
.meas tran cm_ramp_mv avg par('1000*((v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2-0.6)') from=1.4u to=1.5u
.meas tran cm_forced_mv avg par('1000*((v(xanalog.xcore.outp)+v(xanalog.xcore.outn))/2-0.6)') from=2.35u to=2.45u
.meas tran cm_error_mv param='abs(cm_ramp_mv) > abs(cm_forced_mv) ? cm_ramp_mv : cm_forced_mv'
.meas tran supply_ua avg par('-1e6*i(vdda)') from=1.4u to=1.5u
.meas tran supply_forced_ua avg par('-1e6*i(vdda)') from=2.35u to=2.45u
.meas tran settle_ns param='max(ramp_settled-1u, forced_settled-1.6u)/1n'
.end
