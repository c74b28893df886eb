# Routed logic at one corner

foreach name {CORNER LIBERTY SUPPLY RESULTS REPORTS SDC VCD SCOPE} {
    set $name $::env($name)
}
proc figure {name value} {
    puts [format "figure %s_%s = %.6g" $name $::CORNER $value]
}

# Load the routed design with this corner's Liberty alone. The flow extracts
# nominal RC only, so every corner reads the same parasitics.
read_liberty $LIBERTY
read_db $RESULTS/6_final.odb
read_spef $RESULTS/6_final.spef
read_sdc $SDC
set_propagated_clock [all_clocks]

# Time setup and hold
figure setup_slack_ns [sta::worst_slack -max]
figure hold_slack_ns [sta::worst_slack -min]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Count routing DRC and antenna violations
if {$CORNER eq "slow"} {
    set report [open $REPORTS/5_route_drc.rpt]
    set drc [regexp -all -line {^\s*violation type:} [read $report]]
    close $report
    figure drc_violations $drc
    figure antenna_violations [check_antennas]
}

# Annotate the activity of the routed netlist's every pin at the typical corner
if {$CORNER eq "typical"} {
    read_vcd -scope $SCOPE $VCD
    report_activity_annotation
}

# Report power by block
set power [sta::design_power [sta::cmd_scene]]
figure total_mw [expr {[lindex $power 3] * 1e3}]
figure leakage_ua [expr {[lindex $power 2] * 1e6 / $SUPPLY}]
set blocks {
    sequencer     {sequencer/}
    msb_sar_0     {channel[0].msb/}
    msb_sar_1     {channel[1].msb/}
    msb_sar_2     {channel[2].msb/}
    lsb_sar_0     {array[0].lsb/}
    lsb_sar_1     {array[1].lsb/}
    offset_search {channel[0].search/ channel[1].search/ channel[2].search/}
    code_output   {code/}
    clock_tree    {clkbuf_ clkload delaybuf_ search_gate/ sequencer/start_gate/}
}
foreach block [concat [dict keys $blocks] other] {
    set sums($block) 0.0
}
foreach cell [get_cells *] {
    set name [get_full_name $cell]
    set owner other
    dict for {block prefixes} $blocks {
        foreach prefix $prefixes {
            if {[string equal -length [string length $prefix] $prefix $name]} {
                set owner $block
            }
        }
    }
    set sums($owner) [expr {$sums($owner) + [lindex [sta::instance_power $cell [sta::cmd_scene]] 3]}]
}
foreach block [concat [dict keys $blocks] other] {
    figure power_${block}_mw [expr {$sums($block) * 1e3}]
}
report_power
