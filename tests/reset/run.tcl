#!/usr/bin/env tclsh
# Reset test runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} elseif {$argc > 0} {
    set out [lindex $argv 0]
} else {
    puts stderr "usage: run.tcl OUTPUT_FOLDER (or set SIGNOFF_DIR)"
    exit 2
}
set out [file normalize $out]
file mkdir $out

set sources [concat \
    [list [file join $root tests reset reset_tb.sv] [file join $root tests rtl analog_model.sv]] \
    [lsort [glob -directory [file join $root rtl] *.sv]]]
set image [file join $out reset_tb.vvp]
set log [file join $out reset_tb.log]

# Compile
puts "reset: compiling [llength $sources] files into $out"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s reset_tb {*}$sources 2>@1} message]} {
    puts stderr $message
    puts stderr "reset: iverilog failed"
    exit 1
}

# Run and keep the log
puts "reset: running reset_tb"
if {[catch {exec vvp -n $image | tee $log >@stdout 2>@1} message]} {
    puts stderr $message
    puts stderr "reset: vvp failed"
    exit 1
}

# Require both figures from a finished run
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp -line {^unknown_outputs = (\d+)$} $text -> unknown] ||
    ![regexp -line {^outputs_checked = (\d+)$} $text -> checked]} {
    puts stderr "reset: figures missing from $log"
    exit 1
}
if {$checked == 0} {
    puts stderr "reset: no output was checked"
    exit 1
}
if {$unknown != 0} {
    puts stderr "reset: $unknown output bits were unknown after reset"
    exit 1
}
puts "reset: every output known after reset"

# Print the CPU time of this run and the children it waited for
# /proc gives user and system ticks of the process (fields 14 and 15) and of its children (16 and 17).
set handle [open /proc/self/stat]
set stat [read $handle]
close $handle
set ticks [lrange [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]] " "] 11 14]
puts [format "cpu_s = %.1f" [expr {([tcl::mathop::+ {*}$ticks]) / 100.0}]]
