#!/usr/bin/env tclsh
# Test and sign-off runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set unitOnly 0
set configs {}
foreach arg $argv {
    if {$arg eq "--unit-only"} {
        set unitOnly 1
    } else {
        lappend configs $arg
    }
}

set stageTimes {}
set failedStages {}
set passed 0
set failed 0

# Run one command, echo its output and keep it
proc run {name command} {
    global stageTimes
    puts "== $name: $command"
    flush stdout
    set start [clock milliseconds]
    # Run under bash, whose times builtin gives the stage's CPU time with its children. The builtin is
    # redirected to a file, because in a pipe or a command substitution it would report a subshell's times.
    set script "$command; status=\$?; times > /tmp/stage-times.\$\$; echo \"stage-cpu: \$(tail -n 1 /tmp/stage-times.\$\$)\"; rm -f /tmp/stage-times.\$\$; exit \$status"
    set pipe [open [list | bash -c $script 2>@1] r]
    set output ""
    set cpu 0.0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^stage-cpu: (\d+)m([\d.]+)s (\d+)m([\d.]+)s} $line -> um us sm ss]} {
            set cpu [expr {60.0 * ($um + $sm) + $us + $ss}]
            continue
        }
        puts $line
        flush stdout
        append output $line "\n"
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend stageTimes [list $name $seconds $cpu $status]
    return [list $status $output]
}

# Count a stage's own cases
proc tally {name status passedHere failedHere} {
    global passed failed failedStages
    incr passed $passedHere
    incr failed $failedHere
    if {$status != 0 || $failedHere > 0} {
        lappend failedStages $name
    }
}

# Build from source
lassign [run build "tclsh tests/build.tcl build/make"] status output
tally build $status 0 0

# Python measurement tests
lassign [run python "python3 -m unittest discover -s tests -p test_*.py -v"] status output
set ran 0
regexp {Ran (\d+) test} $output -> ran
set bad 0
foreach kind {failures errors unexpected\ successes} {
    if {[regexp "$kind=(\\d+)" $output -> count]} {
        incr bad $count
    }
}
if {$ran == 0} {
    puts "python: no test ran"
    set status 1
}
tally python $status [expr {$ran - $bad}] $bad

# Modulator bench in Icarus
lassign [run rtl "tclsh tests/rtl/run.tcl build/make/rtl"] status output
set rtlPassed 0
set rtlFailed 0
if {![regexp -line {^(\d+) passed, (\d+) failed} $output -> rtlPassed rtlFailed]} {
    puts "rtl: no closing count"
    set status 1
}
tally rtl $status $rtlPassed $rtlFailed

# Sign-off on every configuration at once
# The drawn cells' configurations take a few minutes and run beside the loop's, whose flow bench keeps
# only four cores busy for most of its stage. Each run writes its log, times and exit code to build/ci.
if {!$unitOnly} {
    file mkdir build/ci
    set started [clock milliseconds]
    set jobs {}
    foreach config $configs {
        set name [file rootname [file tail $config]]
        foreach suffix {log time status} {
            file delete -force build/ci/$name.$suffix
        }
        puts "== signoff $config: signoff run $config (in parallel, log in build/ci/$name.log)"
        flush stdout
        set script "/usr/bin/time -f '%e %U %S' -o build/ci/$name.time signoff run $config > build/ci/$name.log 2>&1; echo \$? > build/ci/$name.status"
        exec bash -c $script &
        lappend jobs [list $config $name]
    }

    # Wait for every run's exit code
    set waiting $jobs
    while {[llength $waiting] > 0} {
        after 2000
        set still {}
        foreach job $waiting {
            lassign $job config name
            if {![file exists build/ci/$name.status] || [file size build/ci/$name.status] == 0} {
                lappend still $job
            }
        }
        set waiting $still
    }

    # Print each run's log and book its times
    foreach job $jobs {
        lassign $job config name
        puts "== signoff $config: output"
        set handle [open build/ci/$name.log]
        puts -nonewline [read $handle]
        close $handle
        set handle [open build/ci/$name.status]
        set status [string trim [read $handle]]
        close $handle
        set seconds 0.0
        set cpu 0.0
        set handle [open build/ci/$name.time]
        set times [split [string trim [read $handle]] "\n"]
        close $handle
        if {![regexp {^([\d.]+) ([\d.]+) ([\d.]+)$} [lindex $times end] -> seconds user system]} {
            puts "signoff $config: unreadable times: [lindex $times end]"
            set status 1
        } else {
            set cpu [expr {$user + $system}]
        }
        lappend stageTimes [list "signoff $config" $seconds $cpu $status]
        tally "signoff $config" $status 0 0
    }
    set parallelWall [expr {([clock milliseconds] - $started) / 1000.0}]

    # Book each bench's CPU time at each corner from its runs' own cpu_s lines
    set folders {}
    foreach job $jobs {
        lassign $job config name
        set handle [open $config]
        set text [read $handle]
        close $handle
        # Take the top-level name, which comes before the first table
        regexp {^(.*?)(\n\[|$)} $text -> top
        if {[regexp -line {^name = "([^"$]+)"} $top -> configName]} {
            set name $configName
        }
        lappend folders [file join build signoff $name]
    }
    lassign [run costs "tclsh tests/costs.tcl [join $folders]"] status output
    tally costs $status 0 0
}

# Print the open items
if {[file exists signoff/pending]} {
    puts ""
    puts "Open items (signoff/pending)"
    set handle [open signoff/pending]
    puts -nonewline [read $handle]
    close $handle
} else {
    puts "signoff/pending is missing"
    lappend failedStages pending
}

# Report
puts ""
puts "Stage times (wall and CPU, children included)"
set wallTotal 0.0
set cpuTotal 0.0
foreach stage $stageTimes {
    lassign $stage name seconds cpu status
    set wallTotal [expr {$wallTotal + $seconds}]
    set cpuTotal [expr {$cpuTotal + $cpu}]
    puts [format "  %-40s %8.1f s wall %8.1f min CPU  %s" $name $seconds [expr {$cpu / 60.0}] \
        [expr {$status == 0 ? "ok" : "exit $status"}]]
}
# Count the parallel sign-off runs once, at the longest
if {[info exists parallelWall]} {
    foreach stage $stageTimes {
        lassign $stage name seconds
        if {[string match "signoff *" $name]} {
            set wallTotal [expr {$wallTotal - $seconds}]
        }
    }
    set wallTotal [expr {$wallTotal + $parallelWall}]
    puts [format "  %-40s %8.1f s wall" "signoff, all configurations at once" $parallelWall]
}
puts [format "  %-40s %8.1f s wall %8.1f min CPU" total $wallTotal [expr {$cpuTotal / 60.0}]]
puts "tests: $passed passed, $failed failed"
if {[llength $failedStages] > 0} {
    puts "failed stages: [join $failedStages {, }]"
    exit 1
}
