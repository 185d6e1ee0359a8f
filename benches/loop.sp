loop: phase margin of the differential and the common-mode loops in every state the loop is in
* The loop is the core's own wiring with the latch precharged (strobe low), as it is while integrating and through
* the reset. Four states, each with the swap straight and crossed, at vcm 0.55, 0.6 and 0.65 V (the line at vcm):
*   integrating with the strings connected, the outputs at rest and at +/-80 mV per side;
*   integrating through a chip's blank, the strings steered to vcm, at the same outputs;
*   the reset, which always lies inside the boundary blank: reset switches on, strings steered to vcm;
*   the clear state while rst_n is low: reset switches on and both blank switches of each string on.
* Both loops are cut at the ota outputs by a voltage and a current injection (Middlebrook's double injection,
* combined as in Tian's formula), differential for pm_dm and common for pm_cm. A 1 GH choke across each capacitor
* gives the integrator its operating point. A source in series with each choke and each reset switch holds the
* outputs at rest or at +/-80 mV per side. Every case prints its pm_dm_deg and pm_cm_deg, and each is judged; its
* plots are destroyed once it has printed, which holds ngspice to a few hundred MB over the 48 cases.
.include ../spice/rtrim.spice
.include ../spice/trimdec.spice
.include ../spice/swap.spice
.include ../spice/swap_out.spice
.include ../spice/reset_switch.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/latch.spice
.param vdd=1.8
.param reset_on=0
.param offset=0
.param vp=0
.param vn=0
.param ip=0
.param in=0
.param conn_on=1
.param tovcm_on=0
.param crossed=0
.param ramp=0
.param bias_delay=0
.include ../benches/common.spice

xbias ibias ib_ota ib_cmfb vdda 0 bias

* quiet line at vcm through 1 kOhm per side, trim code 7
vlinep linep 0 {vcm_dc}
vlinen linen 0 {vcm_dc}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
xdecode trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 trimdec
vconn conn 0 {vdd*conn_on}
vconnb conn_b 0 {vdd*(1-conn_on)}
vtovcm tovcm 0 {vdd*tovcm_on}
vtovcmb tovcm_b 0 {vdd*(1-tovcm_on)}
xrtrima inp suma vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim
xrtrimb inn sumb vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim

* swap straight or crossed
vstraight straight 0 {vdd*(1-crossed)}
vstraightb straight_b 0 {vdd*crossed}
vcross cross 0 {vdd*crossed}
vcrossb cross_b 0 {vdd*(1-crossed)}
xswapx xa xb suma sumb straight straight_b cross cross_b vdda 0 swap
xswapy ya yb probep proben straight straight_b cross cross_b vdda 0 swap_out
xcfa xa ya sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
xcfb xb yb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
lcfa ya holdla 1g
lcfb yb holdlb 1g
vholdla holdla xa {-offset}
vholdlb holdlb xb {offset}

* plate-to-plate reset, in series with the hold sources
vrst rst 0 {vdd*reset_on}
vrstb rst_b 0 {vdd*(1-reset_on)}
xreset holdra ya holdrb yb rst rst_b vdda 0 reset_switch
vholdra holdra xa {-offset*reset_on}
vholdrb holdrb xb {offset*reset_on}

* core wiring outside the blocks
* Each value is the net's capacitance in the flat extraction of the drawn core less that inside the
* extractions of its blocks. Couplings of 2 fF or more between these nets are kept as drawn, because the
* pairs across the loop see them twice. make merged writes these lines to build/merged/loop_wiring.spice
* (python3 -m tiscode.couplings --loop-wiring).
cw_xa xa 0 39.4f
cw_xb xb 0 36.4f
cw_ya ya 0 35.2f
cw_yb yb 0 37.4f
cw_outp outp 0 14.2f
cw_outn outn 0 10.0f
cw_suma suma 0 30.0f
cw_sumb sumb 0 42.0f
cc_xa_xb xa xb 5.4f
cc_xa_ya xa ya 41.4f
cc_xa_yb xa yb 2.0f
cc_xb_ya xb ya 7.9f
cc_xb_yb xb yb 42.0f
cc_ya_yb ya yb 9.2f
cc_ya_outn ya outn 16.8f
cc_yb_outp yb outp 15.2f
cc_outp_outn outp outn 21.1f
cc_suma_sumb suma sumb 29.2f

* plate route from the core to the latch, as in the correlator
cr_xa xa 0 20f
cr_xb xb 0 20f
cr_ya ya 0 20f
cr_yb yb 0 20f

* double injection between the ota outputs and the network
vinjectp probep outp dc 0 ac {vp}
iinjectp 0 probep dc 0 ac {ip}
vinjectn proben outn dc 0 ac {vn}
iinjectn 0 proben dc 0 ac {in}

xota sumb suma outp outn cmc ib_ota vdda 0 ota
xcmfb probep proben vcm cmc ib_cmfb vdda 0 cmfb
vstrobe strobe 0 0
vclear clear 0 0
xlatch yb xb ya xa strobe clear decision decision_b vdda 0 latch

.control
* state: 1 integrating, strings connected; 2 integrating, strings blanked; 3 reset, strings blanked; 4 clear
foreach vcm 0.55 0.6 0.65
  alterparam vcm_dc = $vcm
  foreach cross 0 1
    alterparam crossed = $cross
    foreach state 1 2 3 4
      if $state = 1
        alterparam reset_on = 0
        alterparam conn_on = 1
        alterparam tovcm_on = 0
        set shifts = ( 0 0.08 -0.08 )
      end
      if $state = 2
        alterparam reset_on = 0
        alterparam conn_on = 0
        alterparam tovcm_on = 1
        set shifts = ( 0 0.08 -0.08 )
      end
      if $state = 3
        alterparam reset_on = 1
        alterparam conn_on = 0
        alterparam tovcm_on = 1
        set shifts = ( 0 )
      end
      if $state = 4
        alterparam reset_on = 1
        alterparam conn_on = 1
        alterparam tovcm_on = 1
        set shifts = ( 0 )
      end
      foreach shift $shifts
        alterparam offset = $shift
        foreach mode 1 -1
          alterparam vp = 1
          alterparam vn = $mode
          alterparam ip = 0
          alterparam in = 0
          reset
          ac dec 40 1k 10g
          let tv = -(v(outp)+$mode*v(outn))/(v(probep)+$mode*v(proben))
          set voltageplot = $curplot
          alterparam vp = 0
          alterparam vn = 0
          alterparam ip = 1
          alterparam in = $mode
          reset
          ac dec 40 1k 10g
          let injected = -(i(vinjectp)+$mode*i(vinjectn))/2
          let ti = -injected/(injected+1)
          let tv = {$voltageplot}.tv
          let loop = (tv*ti-1)/(tv+ti+2)
          let loopdb = db(loop)
          let loopphase = 180/pi*cph(loop)
          meas ac ugf when loopdb=0 fall=1
          meas ac phase find loopphase at=ugf
          echo case vcm $vcm crossed $cross state $state shift $shift mode $mode
          if $mode > 0
            let pm_cm_deg = 180 + phase
            print pm_cm_deg
          else
            let pm_dm_deg = 180 + phase
            print pm_dm_deg
          end
          destroy all
        end
      end
    end
  end
end
.endc
.end
