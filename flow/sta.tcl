# ------------------------------------------------------------------------------
# sta.tcl   routed timing of the calibration logic at one corner
# ------------------------------------------------------------------------------

# OpenSTA's with_output_to_variable swallows errors in its body, so reports are
# captured here and an error still stops the run.
proc capture {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$failed} { error $message }
    return $text
}

# Design at this corner
foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_SPEF)

# Derates
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early 0.95 $kind
    set_timing_derate -late  1.05 $kind
}
set sta_recovery_removal_checks_enabled 1

# Parasitics
# The tree builder's dummy loads drive no net, so only a driver that has a net
# must be annotated.
set annotation [capture { report_parasitic_annotation -report_unannotated }]
set counts 0
foreach line [split $annotation "\n"] {
    if {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
        if {$count != 0} { error "$count drivers partially annotated" }
        incr counts
    } elseif {[regexp {^Found \d+ unannotated drivers\.$} $line]} {
        incr counts
    } elseif {[regexp {^\s+(\S+)$} $line -> pin]} {
        if {[[get_pins $pin] net] ne "NULL"} { error "net of $pin has no parasitics" }
    } elseif {[string trim $line] ne ""} {
        error "unread annotation line: $line"
    }
}
if {$counts != 2} { error "annotation report incomplete" }

# Constraints
set problems [capture { check_setup -verbose }]
if {[string trim $problems] ne ""} { error "check_setup: $problems" }

# Slack
set report [open $::env(FLOW_REPORT) w]
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $delay]
    if {![string is double -strict $slack] || abs($slack) > 1e-3} {
        error "no $delay path timed"
    }
    puts $report [capture {
        report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded \
            -fields {slew cap fanout} -digits 3
    }]
    puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}
close $report
