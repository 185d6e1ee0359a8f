offset: residual input-referred offset, a zero-input period after a full-scale period of either sign
* channel 6 with the trim at code 7. The every-channel record (make offset-record) at tt over seeds 1 to 10 read
* channel 6 highest with the 2 ns time step; with the 0.1 ns step channel 0 reads higher, so channel 6 is not the worst.
* Periods: full scale at 10 mV, +1 on odd seeds and -1 on even ones, then zero. The zero-input period holds what
* the strobe, the latch's kickback and the reset after a full-scale output of either sign leave behind. The gain is
* the difference of the two periods over the chip amplitude, so the held offset drops out of it.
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
.param sign=1
.include ../benches/common.spice

* trim code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* the analog part of the correlator, its switch controls from the stimulus
xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_in blank_in reset_in strobe_in clear_in decision correlator_analog

.option klu
.save v(xanalog.xa) v(xanalog.ya) v(xanalog.xb) v(xanalog.yb)

.control
* line sign from the seed
let data = 1
if $seed % 2 = 0
  let data = -1
  alterparam sign=-1
  reset
end

* steps of 0.1 ns at most: longer ones leave the reset and swap switches ringing in the trapezoidal rule
tran 0.5n 2613.4n 0 0.1n

* held output just before each strobe; a failed measure leaves its vector undefined, so nothing below is printed
let held = v(xanalog.yb) - v(xanalog.xb) - v(xanalog.ya) + v(xanalog.xa)
meas tran held_full find held at=1332.4n
meas tran held_after_full find held at=2612.4n
let gain = (held_full - held_after_full) / (10m * data)
let offset_mv = 1000 * held_after_full / gain
let held_full_mv = 1000 * held_full
let held_after_full_mv = 1000 * held_after_full
echo gain = $&gain
echo offset_mv = $&offset_mv
echo data = $&data
echo held_full_mv = $&held_full_mv
echo held_after_full_mv = $&held_after_full_mv
.endc
.end
