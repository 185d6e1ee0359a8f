offset: residual input-referred offset on channel 6 in the periods after the release, a change of channel and full scale
* channel 6 with the trim at code 7. The every-channel record (make offset-record) at tt over seeds 1 to 10 read
* channel 6 highest with the 2 ns time step; with the 0.1 ns step channel 0 reads higher, so channel 6 is not the worst.
* Five periods with the controls as the sequencer makes them from the release of rst_n, each with zero input but
* the fourth: channel 6 (the first period after the release, offset_release_mv), channel 0, in which chan moves to
* 6, channel 6 (the period after the change, offset_change_mv), full scale at 10 mV on channel 6, +1 on odd seeds
* and -1 on even ones, and channel 6 once more (offset_mv). The last zero-input period holds what the strobe, the
* latch's kickback and the reset after a full-scale output of either sign leave behind. The gain is the difference
* of the last two periods over the chip amplitude, so the held offset drops out of it, and every offset is referred
* to it. Channel 0's chip 63 and the code after the release are low and channel 6's chip 63 is high, so in the first
* two cases the code moves to channel 6's state inside the period's reset.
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
tran 0.5n 6453.4n 0 0.1n

* held output just before the strobe of periods 1, 3, 4 and 5; a failed measure leaves its vector undefined, so
* nothing below is printed
let held = v(xanalog.yb) - v(xanalog.xb) - v(xanalog.ya) + v(xanalog.xa)
meas tran held_release find held at=1332.4n
meas tran held_change find held at=3892.4n
meas tran held_full find held at=5172.4n
meas tran held_after_full find held at=6452.4n
let gain = (held_full - held_after_full) / (10m * data)
let offset_mv = 1000 * held_after_full / gain
let offset_release_mv = 1000 * held_release / gain
let offset_change_mv = 1000 * held_change / gain
let held_full_mv = 1000 * held_full
let held_after_full_mv = 1000 * held_after_full
echo gain = $&gain
echo offset_mv = $&offset_mv
echo offset_release_mv = $&offset_release_mv
echo offset_change_mv = $&offset_change_mv
echo data = $&data
echo held_full_mv = $&held_full_mv
echo held_after_full_mv = $&held_after_full_mv
.endc
.end
