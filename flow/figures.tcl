set results $::env(FLOW_RESULTS)
set part $::env(FLOW_PART)
set figures [open $::env(FLOW_FIGURES) w]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# A value that the tools did not give (INF for a check with no path, an empty result) fails.
proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name was not measured (got '$value')"
    }
    puts $::figures [format "%s = %.4g" $name $value]
}

proc load_pins {pins} {
    return [get_pins -of_objects [get_nets -of_objects $pins] -filter "direction==input"]
}

proc timed {pins delay} {
    foreach pin $pins {
        if {[llength [find_timing_paths -to $pin -path_delay $delay]] == 0} {
            fail "[get_full_name $pin] has no $delay check"
        }
    }
}

if {$part eq "layout"} {
    read_db $results/6_final.odb
    set block [ord::get_db_block]

    # routing
    if {![design_is_routed -verbose]} { fail "the design has unrouted nets" }
    set markers [$block findMarkerCategory DRC]
    if {$markers eq "NULL"} { fail "the routed database holds no DRC result of the detailed router" }
    set drc [$markers getMarkerCount]
    set antennas [check_antennas -report_file $::env(FLOW_WORK)/antennas.log]
    puts "detailed routing left $drc DRC violations, check_antennas found $antennas violating nets"
    figure route_violations [expr {$drc + $antennas}]

    # cells without tap, fill and decap
    set cells 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} continue
        if {[regexp {__(decap|fill|tap)} [$master getName]]} continue
        incr cells
    }
    figure cells $cells
    set core [$block getCoreArea]
    figure core_area_um2 [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
    close $figures
    exit 0
}

# one corner, whose timing session extracts the wires and whose power session reads them
set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set spef $::env(FLOW_SPEF)
if {$part eq "timing"} {
    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $::env(FLOW_RCX)
    write_spef $spef
}
read_spef $spef
report_parasitic_annotation -report_unannotated
set latch [all_registers -level_sensitive]
if {[llength $latch] != 2} { fail "expected two latches, those of the enable's and the counter's clock gates, found [llength $latch]" }
set gate_inputs [load_pins [get_pins -of_objects $latch -filter "direction==output"]]

# off state: en low, every register clear, clk running
# The latches hold both clock gates shut, and en low holds the enable latch's own gate shut, so the arcs of those
# gates are cut. Case analysis there crashes report_power, and so does any timing done earlier in the session, which is
# why the off state has a session of its own.
if {$part eq "power"} {
    set_disable_timing [get_cells -of_objects $gate_inputs]
    set latch_clocks [get_pins -of_objects $latch -filter "direction==input && is_clock==1"]
    set_disable_timing [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $latch_clocks] -filter "direction==output"]]
    set_case_analysis 0 [get_ports en]
    set_power_activity -global -activity 0 -duty 0
    set_power_activity -input -activity 0 -duty 0
    report_power
    report_power -instances [get_cells *]
    if {![regexp {_(\d)v(\d\d)\.lib$} $::env(FLOW_LIB) -> volts hundredths]} { fail "no supply in $::env(FLOW_LIB)" }
    set vdd [expr {$volts + $hundredths / 100.0}]
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    figure off_power_${corner}_uw [expr {$total * 1e6}]
    figure off_current_${corner}_ua [expr {$total / $vdd * 1e6}]
    figure leakage_${corner}_nw [expr {$leakage * 1e9}]
    close $figures
    exit 0
}

# constraints
if {![check_setup -verbose]} { fail "check_setup reports unconstrained endpoints, missing clocks or delays" }
set latch_d [get_pins -of_objects $latch -filter "direction==input && is_clock==0"]
set clears [get_pins -of_objects [all_registers -edge_triggered] -filter "name==RESET_B"]
if {[llength $clears] == 0} { fail "no register has an asynchronous clear" }
timed $latch_d max
# The enable's latch samples en, which is asynchronous and has no hold check.
foreach pin $latch_d {
    set sources [get_full_name [get_fanin -to $pin -startpoints_only]]
    if {[lsearch -exact $sources en] < 0} { timed $pin min }
}
timed $gate_inputs max
timed $gate_inputs min
timed $clears max

# every path group
report_checks -path_delay min_max -group_path_count 1 -format end -digits 3
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_checks -to $gate_inputs -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_slack_${corner}_ns [sta::worst_slack -max]
figure hold_slack_${corner}_ns [sta::worst_slack -min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
if {$electrical != 0} { fail "$electrical pins break Liberty's slew, capacitance or fanout limits" }
close $figures
