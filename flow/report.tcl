# Routed timing, size and power of the loop logic

foreach name {FLOW_RESULTS FLOW_SDC SLOW_LIB FAST_LIB TYPICAL_LIB FLOW_VCD FLOW_VCD_SCOPE FLOW_ACTIVITY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# Report one figure for run.sh to check
proc figure {name value} {
    puts "flow-figure: $name $value"
}

# Load the routed design at the slow, fast and typical corners
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

# Refuse registers that no clock reaches, since their paths would go untimed
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        puts "report.tcl: no clock reaches [get_full_name $pin]"
        incr unclocked
    }
}
figure unclocked_registers $unclocked

# Report the worst paths at each corner
foreach corner {slow fast} {
    set setup($corner) [worst_slack -max -corner $corner]
    set hold($corner) [worst_slack -min -corner $corner]
    puts "report.tcl: $corner corner, worst setup slack $setup($corner) ns, worst hold slack $hold($corner) ns"
    report_checks -path_delay max -corner $corner -digits 3 -fields {slew cap fanout}
    report_checks -path_delay min -corner $corner -digits 3 -fields {slew cap fanout}
}

# Report the slow corner's worst path from each source apart
report_checks -path_delay max -corner slow -digits 3 -from [get_ports {slow fast disagree mismatch}]
report_checks -path_delay max -corner slow -digits 3 -from [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
report_checks -path_delay max -corner slow -digits 3 -from [all_registers -clock_pins] -to [all_registers -data_pins]
report_checks -path_delay max -corner slow -digits 3 -to [all_outputs]
figure setup_slack_ns [expr {min($setup(slow), $setup(fast))}]
figure hold_slack_ns [expr {min($hold(slow), $hold(fast))}]

# Count the routed cells, without fill and well taps, and the core area
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
figure cell_count $cells
figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $microns / $microns}]

# Take the power at typical from the locked run's activity
# In lock divider A's feedback runs at REF's rate, so its clock is redefined for power alone.
# read_vcd finds the ports alone, because the flattened netlist names no pin after the RTL's
# nets, so the flops' own activity comes from register_activity.py. OpenSTA carries both
# through every other cell.
create_clock -name fb_clk -period 20.0 [get_ports fb_a]
set_propagated_clock [all_clocks]
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
source $::env(FLOW_ACTIVITY)
report_activity_annotation
report_power -corner typical -digits 5
set total [lindex [sta::design_power [sta::find_scene typical]] 3]
figure logic_power_mw [expr {$total * 1e3}]
