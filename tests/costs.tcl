#!/usr/bin/env tclsh
# Bench costs of sign-off runs

# Every bench run prints its own CPU time as "cpu_s = N": a deck from its process's accounting at the end
# of its .control block, a command from the accounting of its process and its children. Sign-off keeps
# each run in spec/BENCH/WHERE of the configuration's folder, and each fault's runs under faults/NAME/run.

proc usage {} {
    puts stderr "usage: costs.tcl SIGNOFF_FOLDER \[SIGNOFF_FOLDER ...\]"
    exit 2
}

# Read the last cpu_s line of one run's log
proc run_cost {folder} {
    foreach name {command.log run.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line {^cpu_s = (\S+)\s*$} $text]
        if {[llength $found] == 0} {
            return [list error "$path has no cpu_s line"]
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || $value < 0} {
            return [list error "$path has an unreadable cpu_s line: cpu_s = $value"]
        }
        return [list ok $value]
    }
    return [list error "$folder holds no run log"]
}

# Add seconds to one entry of a dictionary
proc add {name key seconds} {
    upvar 1 $name totals
    if {![dict exists $totals $key]} {
        dict set totals $key 0.0
    }
    dict set totals $key [expr {[dict get $totals $key] + $seconds}]
}

# Take the corner from a run folder's name, less its sample number
proc corner_of {where} {
    regsub {_sample_\d+$} $where "" corner
    return $corner
}

# Book every run of one spec folder under a label
proc book {label spec} {
    global costs errors
    foreach benchFolder [lsort [glob -nocomplain -type d -directory $spec *]] {
        set bench [file tail $benchFolder]
        foreach runFolder [lsort [glob -nocomplain -type d -directory $benchFolder *]] {
            set corner [corner_of [file tail $runFolder]]
            lassign [run_cost $runFolder] status value
            if {$status ne "ok"} {
                lappend errors $value
                continue
            }
            set key [list $label $bench $corner]
            if {![dict exists $costs $key]} {
                dict set costs $key [list 0 0.0]
            }
            lassign [dict get $costs $key] runs seconds
            dict set costs $key [list [incr runs] [expr {$seconds + $value}]]
        }
    }
}

if {$argc == 0} {
    usage
}
set costs [dict create]
set errors {}

# Gather the spec runs and the fault runs of every folder
foreach folder $argv {
    set config [file tail [file normalize $folder]]
    if {![file isdirectory [file join $folder spec]]} {
        lappend errors "$folder holds no spec folder"
        continue
    }
    puts "costs: reading $folder"
    book $config [file join $folder spec]
    foreach faultFolder [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        set spec [file join $faultFolder run spec]
        if {[file isdirectory $spec]} {
            book "$config fault [file tail $faultFolder]" $spec
        }
    }
}

# Print each bench at each corner, then each bench and each configuration in all
puts [format "%-36s %-16s %-10s %5s %10s" "configuration" "bench" "corner" "runs" "CPU (s)"]
set benchTotals [dict create]
set configTotals [dict create]
set total 0.0
foreach key [lsort [dict keys $costs]] {
    lassign $key label bench corner
    lassign [dict get $costs $key] runs seconds
    puts [format "%-36s %-16s %-10s %5d %10.1f" $label $bench $corner $runs $seconds]
    add benchTotals [list $label $bench] $seconds
    add configTotals [lindex $label 0] $seconds
    set total [expr {$total + $seconds}]
}
puts ""
puts [format "%-36s %-16s %10s" "configuration" "bench" "core-min"]
foreach key [lsort [dict keys $benchTotals]] {
    lassign $key label bench
    puts [format "%-36s %-16s %10.2f" $label $bench [expr {[dict get $benchTotals $key] / 60.0}]]
}
foreach config [lsort [dict keys $configTotals]] {
    puts [format "%-36s %-16s %10.2f" $config "all benches" [expr {[dict get $configTotals $config] / 60.0}]]
}
puts [format "%-36s %-16s %10.2f" "every configuration" "all benches" [expr {$total / 60.0}]]

# Refuse a run whose cost cannot be read
if {[llength $errors] > 0} {
    foreach error $errors {
        puts "costs: $error"
    }
    puts "costs: [llength $errors] problems, so the costs are incomplete"
    exit 1
}
if {[dict size $costs] == 0} {
    puts "costs: no bench run found"
    exit 1
}
