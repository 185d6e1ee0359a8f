offset: residual input-referred offset, a zero-input period after a full-scale period
* channel 7, the worst of the eight at zero input without mismatch, with the trim at code 7. Periods: +1 at 10 mV,
* then zero. The zero-input period holds what the strobe, the latch's kickback and the reset after a full-scale
* output leave behind. The gain is the difference of the two periods over the chip amplitude, so the held offset
* drops out of it. The period after a negative full-scale one is left out to keep 60 runs inside CI's time.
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
* steps of at most 2 ns, a thirtieth of R Cf; the error control sets them shorter at every edge
.tran 0.5n 2608.4n 0 2n
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)
.meas tran held_positive find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=1327.4n
.meas tran held_after_positive find par('v(xanalog.yb)-v(xanalog.xb)-v(xanalog.ya)+v(xanalog.xa)') at=2607.4n
.meas tran gain param='(held_positive-held_after_positive)/10m'
.meas tran offset_mv param='1000*held_after_positive/gain'
.end
