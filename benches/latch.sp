latch input offset, up and down staircase
.include ../spice/latch.spice

.param vcm=0.6
.param share=0
.param skew=0
.param step=0.5m
.param nsteps=100
.param period=10n

vdd vdda 0 {vdd}

* differential input
* Levels sit half a step off zero, so a matched latch is never strobed at exact balance.
bstair vin 0 v = {step}*(min(floor(time/{period}), {2*nsteps-1}-floor(time/{period})) - {(nsteps-1)/2})
vcm cm 0 {vcm}
eya ya_drive cm vin 0 {(1-share)/2}
eyb yb_drive cm vin 0 {-(1-share)/2}
exb xb_drive cm vin 0 {share/2}
exa xa_drive cm vin 0 {-share/2}
vskew xa_skew xa_drive {skew}
rya ya_drive ya 1k
ryb yb_drive yb 1k
rxb xb_drive xb 1k
rxa xa_skew xa 1k

* strobe and clear
vstrobe strobe_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 2.4n {period})
xbuffer strobe_in 0 0 vdda vdda strobe sky130_fd_sc_hd__buf_4
vclear clear 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

xdut ya xa yb xb strobe clear q qb vdda 0 latch
cq q 0 5f
cqb qb 0 5f

* sample q late in each period, as the sequencer reads it
* Both outputs can pass the inverter threshold together early in a close decision, so q
* may pulse before it settles. Sampling keeps that pulse from being taken as a trip.
vsample sample 0 pulse(0 1 8.5n 0.1n 0.1n 0.4n {period})
ssample q q_sampled sample 0 sampler
csample q_sampled 0 100f
.model sampler sw vt=0.5 vh=0.1 ron=1k roff=1e12

.save v(q_sampled) v(vin)
.tran 50p {2*nsteps*period}

* trip points
.meas tran vin_up find v(vin) when v(q_sampled)={vdd/2} rise=1
.meas tran vin_down find v(vin) when v(q_sampled)={vdd/2} fall=1 td={nsteps*period}
.meas tran offset_mv param='500*(vin_up+vin_down)'
.meas tran hysteresis_mv param='1000*(vin_up-vin_down)'

.end
