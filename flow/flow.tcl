#!/usr/bin/env tclsh
# OpenROAD flow of the logic

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow reports.tcl]
source [file join $root flow liberty.tcl]

# Take the run's folder from --work, or a finished run's from --reports
set usage "usage: tclsh flow/flow.tcl ?--work FOLDER | --reports FOLDER?"
set reportsOnly 0
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
if {[llength $argv] == 2 && [lindex $argv 0] in {--work --reports}} {
    set work [lindex $argv 1]
    set reportsOnly [expr {[lindex $argv 0] eq "--reports"}]
} elseif {[llength $argv] != 0} {
    puts stderr $usage
    exit 2
}
set work [file normalize $work]
set design [file join ihp-sg13g2 sscg_logic base]
set results [file join $work orfs results $design]
set logs [file join $work orfs logs $design]
set orfsReports [file join $work orfs reports $design]
set final [file join $work final]

# Liberty and RC scale of each final session
# The kit's RC corners lie about 11 % from the nominal extraction rules, high at slow and low at fast.
set lib [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners [list \
    slow [file join $lib sg13g2_stdcell_slow_1p08V_125C.lib] 1.11 \
    fast [file join $lib sg13g2_stdcell_fast_1p32V_m40C.lib] 0.89 \
    typ  [file join $lib sg13g2_stdcell_typ_1p20V_25C.lib]   1.0]

# Activity of every input but the clock, in transitions a reference cycle
set activity 0.2

proc step {message log args} {
    puts "flow: $message"
    flush stdout
    set start [clock milliseconds]
    if {[catch {exec {*}$args >& $log} failure]} {
        puts "flow: failed: $message (log $log)"
        catch {puts [exec tail -n 30 $log]}
        exit 1
    }
    puts [format "flow: %s took %.0f s" $message [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {!$reportsOnly} {
    # Clear an earlier run's output, so that none of its reports is read
    file delete -force [file join $work orfs] $final
    file mkdir $work $final

    # Write each stage's Liberty with the clock gate's dont_use lifted
    foreach name {slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C} {
        if {[catch {liberty::lift_dont_use [file join $lib sg13g2_stdcell_$name.lib] \
                [file join $work orfs lib sg13g2_stdcell_$name.lib] sg13g2_lgcp_1} failure]} {
            puts "flow: failed: $failure"
            exit 1
        }
    }

    # Run the stock flow stage by stage, detailed routing on the machine's cores, at most four
    # Sign-off sets OMP_NUM_THREADS to 1 for its benches, which plain nproc follows, so the cores are counted
    # with --all. SSCG_FLOW_THREADS sets the count instead. The detailed router takes the same CPU on one
    # thread as on four, but placement and repair spend more on several threads than on one, so every other
    # stage runs on one.
    set threads [expr {min(4, max(1, [exec nproc --all]))}]
    if {[info exists env(SSCG_FLOW_THREADS)]} {
        set threads $env(SSCG_FLOW_THREADS)
    }
    puts "flow: detailed routing on $threads threads, the other stages on one"
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $work orfs]]
    foreach stage {synth floorplan place cts grt route finish} {
        set cores [expr {$stage eq "route" ? $threads : 1}]
        step "stage $stage" [file join $work make_$stage.log] {*}$make NUM_CORES=$cores $stage
    }

    # Time each corner in a session of its own, and take power and the cells' delays at typical
    set env(SSCG_ODB) [file join $results 6_final.odb]
    set env(SSCG_SDC) [file join $root flow sscg.sdc]
    set env(SSCG_RCX_RULES) [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]
    set env(SSCG_OUT) $final
    foreach {corner liberty rc} $corners {
        set env(SSCG_CORNER) $corner
        set env(SSCG_LIBERTY) $liberty
        set env(SSCG_RC_FACTOR) $rc
        if {$corner eq "typ"} {
            set env(SSCG_ACTIVITY) $activity
            set env(SSCG_SDF) [file join $final typ.sdf]
        } else {
            unset -nocomplain env(SSCG_ACTIVITY) env(SSCG_SDF)
        }
        step "final timing at $corner" [file join $final $corner.log] \
            openroad -no_init -no_splash -threads 1 -exit [file join $root flow timing.tcl]
    }

    # Simulate the routed netlist into LOCK, then take its power from that activity at typical
    step "activity in LOCK" [file join $final activity.log] \
        tclsh [file join $root flow activity.tcl] [file join $results 6_final.v] [file join $final typ.sdf] \
        [file join $final activity]
    set env(SSCG_LIBERTY) [lindex $corners [expr {[lsearch -exact $corners typ] + 1}]]
    set env(SSCG_VCD) [file join $final activity lock.vcd]
    step "power in LOCK at typ" [file join $final typ_lock.log] \
        openroad -no_init -no_splash -threads 1 -exit [file join $root flow lock_power.tcl]
}

# Read the figures
if {[catch {
    set figures {}
    foreach corner {slow fast} {
        lappend figures setup_slack_${corner}_ns [reports::worst_slack [file join $final ${corner}_max.rpt] max]
        lappend figures hold_slack_${corner}_ns [reports::worst_slack [file join $final ${corner}_min.rpt] min]
    }
    set derates {}
    foreach corner {slow fast} {
        lappend derates [reports::derate_pct [file join $final $corner.sdc]]
    }
    lappend figures derate_pct [tcl::mathfunc::min {*}$derates]
    lappend figures route_violations [reports::route_violations [file join $logs 5_2_route.log] \
        [file join $orfsReports 5_route_drc.rpt]]
    lappend figures power_mw [reports::power_mw [file join $final typ_power.rpt]]

    # Every pin of a simulated cell must take its activity from the simulation
    set annotation [reports::vcd_annotation [file join $final typ_lock_annotation.rpt]]
    set missing [reports::simulated_pins [dict get $annotation pins] [file join $results 6_final.v]]
    if {[llength $missing]} {
        error "[llength $missing] pins of simulated cells have no activity from the simulation: $missing"
    }
    lappend figures power_lock_mw [reports::power_mw [file join $final typ_lock_power.rpt]]

    # Count the clock gates, which every session must list alike, and take their checks
    set gates [reports::clock_gates [file join $final slow_gates.rpt]]
    foreach corner {fast typ} {
        if {[reports::clock_gates [file join $final ${corner}_gates.rpt]] ne $gates} {
            error "the $corner session lists other clock gates than the slow one"
        }
    }
    lappend figures clock_gates [llength $gates]
    if {[llength $gates]} {
        foreach corner {slow fast} {
            lappend figures gating_setup_slack_${corner}_ns \
                [reports::gating_slack [file join $final ${corner}_gating_setup.rpt] max $gates]
            lappend figures gating_hold_slack_${corner}_ns \
                [reports::gating_slack [file join $final ${corner}_gating_hold.rpt] min $gates]
        }
    }

    # Count check_setup's warnings of each class
    foreach corner {slow fast typ} {
        dict for {class count} [reports::setup_checks [file join $final ${corner}_check_setup.rpt]] {
            lappend figures ${class}_$corner $count
        }
    }
} failure]} {
    puts "flow: failed: $failure"
    exit 1
}

# Print them
puts "flow: power at $activity input transitions a reference cycle, typical Liberty, routed and extracted"
puts "flow: lock power from the routed netlist's gate-level activity in LOCK, typical Liberty, routed and extracted"
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

# Print the CPU time of this run and the children it waited for
# /proc gives user and system ticks of the process (fields 14 and 15) and of its children (16 and 17).
set handle [open /proc/self/stat]
set stat [read $handle]
close $handle
set ticks [lrange [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]] " "] 11 14]
puts [format "cpu_s = %.1f" [expr {([tcl::mathop::+ {*}$ticks]) / 100.0}]]
