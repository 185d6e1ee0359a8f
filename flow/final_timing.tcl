# final routed sequencer at one library corner, reports into FLOW_OUT

set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# parasitics before the SDC so that the port budgets find the routed tree, and again after its set_load
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

report_worst_slack -max -digits 4 > $out/setup.rpt
report_worst_slack -min -digits 4 > $out/hold.rpt

# the fanout count crashes openroad unless a fanout check has run in the session before it
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_violators.rpt
set electrical [open $out/electrical.rpt w]
puts $electrical "max_slew [sta::max_slew_violation_count]"
puts $electrical "max_capacitance [sta::max_capacitance_violation_count]"
puts $electrical "max_fanout [sta::max_fanout_violation_count]"
close $electrical

set antennas [open $out/antenna.rpt w]
puts $antennas "nets [check_antennas -report_file $out/antenna_nets.rpt]"
close $antennas

# code and blank arrivals from the falling edge that launches both
foreach port {code blank} {
    foreach edge {rise fall} {
        foreach side {min max} {
            report_checks -fall_from [get_clocks clk] -${edge}_to [get_ports $port] -path_delay $side \
                -format json > $out/arrival_${port}_${edge}_${side}.json
        }
    }
}
