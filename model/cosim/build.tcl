#!/usr/bin/env tclsh
# Verilator build of a d_cosim top

set here   [file normalize [file dirname [info script]]]
set root   [file normalize [file join $here .. ..]]
set search [list [file join $root model cosim] [file join $root model] [file join $root rtl]]
set shim   [file join $here shim.cpp]

proc progress {message} {
    puts "build.tcl: $message"
    flush stdout
}

proc fail {message {log ""}} {
    if {$log ne "" && [file exists $log]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    puts stderr "build.tcl: error: $message"
    exit 1
}

# Run a tool into the log and stop on a non-zero status or a Verilator error
proc tool {log args} {
    set handle [open $log a]
    puts $handle "\$ [join $args]"
    close $handle
    if {[catch {exec {*}$args >>& $log} message]} {
        fail "[file tail [lindex $args 0]] failed: [lindex [split $message \n] 0]" $log
    }
}

if {$argc < 2} {
    puts stderr "usage: tclsh build.tcl OUTPUT_FOLDER TOP|TOP.sv ?VERILATOR_ARGUMENT ...?"
    exit 2
}
set out   [file normalize [lindex $argv 0]]
set top   [lindex $argv 1]
set extra [lrange $argv 2 end]

# Find the top, one module a file, by path or by name
set source ""
if {[file isfile $top]} {
    set source [file normalize $top]
    set top [file rootname [file tail $source]]
    set search [linsert $search 0 [file dirname $source]]
} else {
    foreach folder $search {
        set candidate [file join $folder $top.sv]
        if {[file exists $candidate]} {
            set source $candidate
            break
        }
    }
}
if {$source eq ""} {
    fail "no $top.sv in [join $search {, }]"
}

# Find the ngspice headers and Verilator's dummy main
set include ""
set ngspice [auto_execok ngspice]
if {$ngspice ne ""} {
    set prefix [file dirname [file dirname [file normalize [lindex $ngspice 0]]]]
    lappend candidates [file join $prefix share ngspice scripts src]
}
lappend candidates /usr/local/share/ngspice/scripts/src /usr/share/ngspice/scripts/src
foreach folder $candidates {
    if {[file exists [file join $folder ngspice cosim.h]]} {
        set include $folder
        break
    }
}
if {$include eq ""} {
    fail "no ngspice/cosim.h in [join $candidates {, }]"
}

# Start from an empty work folder
set work    [file join $out $top.obj]
set library [file join $out $top.so]
set log     [file join $out $top.build.log]
file mkdir $out
file delete -force $work $library $log
set flags [list --Mdir $work --prefix Vlng --top-module $top +libext+.sv --CFLAGS -fpic]
foreach folder $search {
    lappend flags -y $folder
}
lappend flags {*}$extra

progress "verilating $top from $source"
tool $log verilator {*}$flags --cc $source

# Write the port tables that the shim includes
set handle [open [file join $work Vlng.h]]
set header [read $handle]
close $handle
set ports [regexp -all -inline {VL_(IN|OUT|INOUT)(\d*)\(&(\w+),(\d+),(\d+)\)} $header]
set table [dict create IN {} OUT {} INOUT {}]
foreach {- kind size name msb lsb} $ports {
    if {$size eq ""} {
        set size 32
    }
    dict lappend table $kind "VL_DATA($size,$name,$msb,$lsb)"
}

# Carry a port over 64 bits as its array of 32-bit words
foreach {- kind name msb lsb words} [regexp -all -inline {VL_(IN|OUT|INOUT)W\(&(\w+),(\d+),(\d+),(\d+)\)} $header] {
    dict lappend table $kind "VL_WIDE($name,$msb,$lsb,$words)"
}
if {[llength [dict get $table INOUT]] != 0} {
    fail "$top has inout ports, which the shim does not carry"
}

# One vector each way, because Verilator orders separate ports its own way
foreach kind {IN OUT} {
    if {[llength [dict get $table $kind]] != 1} {
        fail "$top needs exactly one [string tolower $kind]put vector, found: [dict get $table $kind]"
    }
}
foreach {kind file} {IN inputs.h OUT outputs.h} {
    set handle [open [file join $work $file] w]
    puts $handle [join [dict get $table $kind] \n]
    close $handle
}
progress "ports [dict get $table IN] [dict get $table OUT]"

# Compile the model with the shim and link the library
progress "compiling"
tool $log verilator {*}$flags --CFLAGS -I$include -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0" --cc --build --exe \
    [file join $include verilator_main.cpp] $shim $source
tool $log g++ --shared \
    [file join $work shim.o] [file join $work verilated.o] [file join $work verilated_threads.o] \
    [file join $work Vlng__ALL.a] -pthread -lpthread -latomic -o $library

if {[catch {exec nm -D --defined-only $library} symbols] || ![string match *Cosim_setup* $symbols]} {
    fail "$library exports no Cosim_setup" $log
}
progress "built $library"
