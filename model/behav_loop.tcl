# Behavioural loop bench

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "behav: error: $message"
    exit 1
}

proc progress {message} {
    puts "behav: $message"
    flush stdout
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

# Run a tool, keep its log, and stop the bench when it fails
proc tool {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# Fill a template, refusing any token left over
proc fill {template values output} {
    set handle [open $template]
    set text [read $handle]
    close $handle
    set text [string map $values $text]
    if {[regexp {@\w+@} $text token]} {
        fail "$template: no value for $token"
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

# Read the columns of an ngspice wrdata file
proc waveform {path} {
    if {![file exists $path]} {
        fail "ngspice wrote no waveform $path"
    }
    set handle [open $path]
    gets $handle names
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[llength $line] == [llength $names]} {
            lappend rows $line
        }
    }
    close $handle
    if {[llength $rows] < 100} {
        fail "$path holds only [llength $rows] rows"
    }
    return [list $names $rows]
}

# Interpolate column k of the rows at time t
proc sample {rows k t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] t0
    lassign [lindex $rows $high] t1
    set v0 [lindex $rows $low $k]
    set v1 [lindex $rows $high $k]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Read a measure from the log, refusing a missing or failed one
proc measure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text - value] || ![string is double -strict $value]} {
        fail "ngspice gave no value for $name"
    }
    return $value
}

# Give the core clock's mean frequency error between two times, from the oscillator's phase
proc error_ppm {rows k t0 t1} {
    global fnom fref ratio
    set cycles [expr {[sample $rows $k $t1] - [sample $rows $k $t0]}]
    set fcore [expr {($fnom + $cycles / ($t1 - $t0)) / 2.0}]
    return [expr {($fcore / ($fref * $ratio) - 1.0) * 1e6}]
}

# read corner and run folder
set dir [file normalize [setting SIGNOFF_DIR]]
set header [file normalize [setting SIGNOFF_HEADER]]
set netlist [file normalize [setting SIGNOFF_NETLIST]]
set corner [setting SIGNOFF_CORNER]
file mkdir $dir
progress "corner $corner, run folder $dir"

# set loop and run values
set fref 150e6
set tref [expr {1.0 / $fref}]
set ratio [expr {40.0 / 3.0}]
set fnom 4.0e9
set vset 0.57
set band 0
set icp_code 8
set delay 300e-12
set start 40
set tstop 3.0e-6
set offset 0.5e-9
set tedge 50e-12
set window 64
set twindow [expr {$tstop - $window * $tref}]

# set nominal fit in every band (Hz at vset, Hz/V, Hz/V^2, Hz/V^3)
for {set b 0} {$b < 8} {incr b} {
    set fit($b) [list $fnom -500e6 0 0]
}

# choose behavioural blocks around the filter
set blocks(bias) "bias_behav vmid=$vset"
set blocks(pfd) "pfd_behav treset=150p"
set blocks(cp) "cp_behav unit=12.5u mismatch=0"

# Take fitted values and transistor blocks from a file of Tcl settings, as the loop bench does.
if {$argc > 0} {
    set settings [file normalize [lindex $argv 0]]
    progress "reading settings from $settings"
    if {[catch {source $settings} message]} {
        fail "cannot read $settings: $message"
    }
}

# Place the reference so that the divider's mean edge lags it by the starting phase error
# at release. mash2 leaves reset with N = 13 for its first four edges, so the mean of the
# three edges before release falls one core cycle early. The run measures the lag over
# those edges and prints it.
set early 1.0
set released 5
set fhold [lindex $fit($band) 0]
set tdiv [expr {($start + $released * $ratio - $early) * 2.0 / $fhold + $delay}]
set tfirst [expr {$tdiv - $offset - $tedge / 2 - $released * $tref}]
set trelease [expr {$tfirst + ($released + 0.5) * $tref}]

# compile oscillator
set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
progress "compiling model/vco.va"
tool [file join $dir openvaf.log] openvaf [file join $root model vco.va] -o [file join $dir vco.osdi]

# build divider and modulator logic
progress "building the divider and modulator logic"
set logic [file join $dir logic]
tool [file join $dir logic.log] tclsh [file join $root model cosim build.tcl] $logic \
    [file join $root model behav divider_logic.sv] \
    -GINTEGER=13 -GFRACTION=[expr {round(($ratio - 13) * (1 << 24))}] -GDITHER=1
if {![file exists [file join $logic divider_logic.so]]} {
    fail "the logic build left no [file join $logic divider_logic.so]"
}

# write start-up file
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $handle "osdi [file join $kit $model.osdi]"
}
puts $handle "osdi [file join $dir vco.osdi]"
close $handle

# list oscillator parameters
set oscillator "fnom=$fnom vref=$vset"
for {set b 0} {$b < 8} {incr b} {
    lassign $fit($b) f k1 k2 k3
    append oscillator " f_$b=$f k1_$b=$k1 k2_$b=$k2 k3_$b=$k3"
}

# fill deck
# Tighten reltol to 1e-4, because at the default the detector's edges move with the time
# step and the loop settles about 40 ps off its true phase.
set values [list \
    @header@ $header @netlist@ $netlist @behav@ [file join $root model behav] \
    @trelease@ $trelease @tfirst@ $tfirst @tedge@ $tedge \
    @vsel1@ 0 @vsel0@ 1 \
    @icp3@ [expr {($icp_code >> 3) & 1}] @icp2@ [expr {($icp_code >> 2) & 1}] \
    @icp1@ [expr {($icp_code >> 1) & 1}] @icp0@ [expr {$icp_code & 1}] \
    @band2@ [expr {($band >> 2) & 1}] @band1@ [expr {($band >> 1) & 1}] @band0@ [expr {$band & 1}] \
    @bias@ $blocks(bias) @pfd@ $blocks(pfd) @cp@ $blocks(cp) \
    @lpf@ lpf3 \
    @oscillator@ $oscillator \
    @divider@ "fnom=$fnom start=$start delay=$delay" \
    @logic_library@ [file join logic divider_logic.so] @width@ 1e-9 \
    @reltol@ 1e-4 @tstep@ 0.1n @tstop@ $tstop @tmax@ 0.5n @twindow@ $twindow \
    @waveform@ [file join $dir waveform.txt] \
]
fill [file join $root model loop.sp] $values [file join $dir loop.sp]

# run ngspice
progress "running ngspice for [expr {$tstop * 1e6}] us"
set log [file join $dir loop.log]
set status [catch {exec sh -c "cd '$dir' && exec ngspice -b loop.sp" >& $log}]
set handle [open $log]
set text [read $handle]
close $handle
if {$status || [regexp -line {^(Error|.*[Aa]borted|.*[Tt]imestep too small).*$} $text line]} {
    fail "ngspice failed, see $log"
}
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text - seconds]} {
    progress "ngspice analysis took $seconds s of CPU"
} else {
    progress "ngspice reported no analysis time"
}

# report starting phase error
set lag 0.0
foreach n {4 5 6} {
    set lag [expr {$lag + ([measure $text div$n] - [measure $text ref$n]) / 3}]
}
progress [format "divider lags the reference by %.3f ns at release" [expr {$lag * 1e9}]]

# measure end frequency and tune voltage
set cycles [expr {[measure $text phase_last] - [measure $text phase_first]}]
set fcore [expr {($fnom + $cycles / ($tstop - $twindow)) / 2.0}]
set freq_error [expr {($fcore / ($fref * $ratio) - 1.0) * 1e6}]
set vtune [measure $text vtune_mean]

# read waveform
lassign [waveform [file join $dir waveform.txt]] names rows
set column [dict create]
for {set k 0} {$k < [llength $names]} {incr k} {
    dict set column [string tolower [lindex $names $k]] $k
}
foreach name {v(phase) v(vtune)} {
    if {![dict exists $column $name]} {
        fail "waveform has no $name"
    }
}
set kphase [dict get $column v(phase)]
set kvtune [dict get $column v(vtune)]
set tend [lindex $rows end 0]
if {$tend < 0.999 * $tstop} {
    fail "the run stopped at $tend s"
}

# Find the settling time to 100 ppm over a sliding span of eight reference periods.
# Whole periods cancel the pump's ripple, and eight average the modulator's pattern.
set span 8
set settle 0.0
set periods [expr {int(($tend - $trelease) / $tref) - $span}]
for {set n 0} {$n <= $periods} {incr n} {
    set t0 [expr {$trelease + $n * $tref}]
    set t1 [expr {$t0 + $span * $tref}]
    if {abs([error_ppm $rows $kphase $t0 $t1]) > 100.0} {
        set settle [expr {$t1 - $trelease}]
    }
}
set settled [expr {$settle < ($tend - $trelease) - $window * $tref}]

# write lock transient
set handle [open [file join $dir lock.txt] w]
puts $handle "time_us vtune_v"
set stride [expr {max(1, [llength $rows] / 3000)}]
for {set i 0} {$i < [llength $rows]} {incr i $stride} {
    puts $handle [format "%.5f %.6f" [expr {[lindex $rows $i 0] * 1e6}] [lindex $rows $i $kvtune]]
}
close $handle
progress "lock transient (vtune against time) written to [file join $dir lock.txt]"

# print figures
puts [format "freq_error_ppm = %.3f" $freq_error]
puts [format "vtune_v = %.5f" $vtune]
if {!$settled} {
    fail "the loop was not within 100 ppm over the last $window reference periods"
}
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
