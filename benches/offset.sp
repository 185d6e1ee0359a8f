offset: residual input-referred offset, zero-input periods after full-scale periods of both signs
* channel 7, the worst of the eight at zero input without mismatch, with the trim at code 7. Periods: +1 at 10 mV,
* zero, -1 at 10 mV, zero. Each zero-input period holds what the strobe, the latch's kickback and the reset after a
* full-scale output leave behind; the worse of the two counts. The gain comes from the two full-scale periods.
.include ../spice/correlator.spice
.include ../spice/core.spice
.include ../spice/rtrim.spice
.include ../spice/trimdec.spice
.include ../spice/swap.spice
.include ../spice/reset_switch.spice
.include ../spice/switchdrv.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.include ../tests/cases/offset_stimulus.spice
.param vdd=1.8
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

* trim code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* the analog part of the correlator, its switch controls from the stimulus
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog

.option klu
.tran 0.5n 5168.4n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
.meas tran held_positive find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=1327.4n
.meas tran held_after_positive find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=2607.4n
.meas tran held_negative find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=3887.4n
.meas tran held_after_negative find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=5167.4n
.meas tran gain param='(held_positive-held_negative)/(2*10m)'
.meas tran offset_after_positive_mv param='1000*held_after_positive/gain'
.meas tran offset_after_negative_mv param='1000*held_after_negative/gain'
.meas tran offset_mv param='abs(offset_after_positive_mv) > abs(offset_after_negative_mv) ? offset_after_positive_mv : offset_after_negative_mv'
.end
