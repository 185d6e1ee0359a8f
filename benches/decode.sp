decode: channel 0 at 5 mV among seven 5 mV interferers, whole circuit with the sequencer in co-simulation
* The line carries the worst interference pattern for each data polarity, then seeded random data. rst_n rises
* at 101 ns, so the first rising edge that samples it high is 105 ns and clock 0 of the first period is 115 ns.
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
.include ../tests/cases/decode_stimulus.spice
.param vdd=1.8
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

* supplies and references
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vchan chan 0 0

* clock through 50 ohm, reset released at 101 ns
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 101n 0 101.05n {vdd})
rreset reset_source rst_n 50

* sequencer: the output delay is the clock-to-output time of sky130_fd_sc_hd__dfxtp_1 at tt
ainputs [clk rst_n chan chan chan decision] [clk_d rst_n_d chan2_d chan1_d chan0_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.3n
asequencer [clk_d rst_n_d chan2_d chan1_d chan0_d decision_d]
+ [code_d blank_d reset_d strobe_d clear_d data_d valid_d] sequencer_cosim
aoutputs [code_d blank_d reset_d strobe_d clear_d data_d valid_d] [code_l blank_l reset_l strobe_l clear_l data valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xanalog vdda 0 vccd 0 inp inn vcm ibias trim0 trim1 trim2 trim3 code_l blank_l reset_l strobe_l clear_l decision correlator_analog

.option klu
.control
save data valid
* steps of 0.1 ns at most: longer ones leave the reset and swap switches ringing in the trapezoidal rule
tran 0.5n 5251n 0 0.1n
wrdata decode_waves.txt v(data) v(valid)
.endc
.end
