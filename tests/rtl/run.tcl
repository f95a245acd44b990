#!/usr/bin/env tclsh
# Modulator testbench runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out  [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests rtl]}]]
file mkdir $out

set sources [list \
    [file join $root rtl reset_sync.sv] \
    [file join $root rtl mash2.sv] \
    [file join $root tests rtl mash2_tb.sv]]
set image [file join $out mash2_tb.vvp]

# Compile
puts "compiling mash2_tb into $out"
if {[catch {exec iverilog -g2012 -Wall -o $image -s mash2_tb {*}$sources 2>@1} message]} {
    puts stderr $message
    puts stderr "iverilog failed"
    exit 1
}

# Run and keep the log
puts "running mash2_tb"
set log [file join $out mash2_tb.log]
set status [catch {exec vvp -n $image | tee $log >@stdout 2>@1} message]
if {$status} {
    puts stderr $message
}

# Judge by the summary line as well as the exit code
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
    puts stderr "no summary line in $log"
    exit 1
}
if {$status || $failed != 0 || $passed == 0} {
    puts stderr "mash2_tb failed"
    exit 1
}
puts "mash2_tb passed"
