#!/usr/bin/env tclsh
# Build from source

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build make]}]]
cd $root
file mkdir $out

proc step {message args} {
    puts "build: $message"
    flush stdout
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts "build: failed: $message"
        exit 1
    }
}

# Compile the oscillator model
step "compiling model/vco.va" openvaf model/vco.va -o [file join $out vco.osdi]

# Build the co-simulated logic tops
step "building mash2_cosim" tclsh model/cosim/build.tcl [file join $out cosim] mash2_cosim
step "building the logic top for the model" tclsh model/cosim/build.tcl [file join $out cosim] sscg_cosim
step "building the duty search top" tclsh model/cosim/build.tcl [file join $out cosim] duty_sar_cosim
step "building the behavioural divider logic" tclsh model/cosim/build.tcl [file join $out cosim] \
    model/behav/divider_logic.sv -GINTEGER=13 -GFRACTION=5592405 -GDITHER=1

# Build the modulator's record for the jitter figure
step "building the modulator record" python3 model/quantisation.py $out

# Elaborate the logic for synthesis, with the kit's clock-gating cell from its Liberty
set sources [lsort [glob rtl/*.sv]]
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
step "reading the logic in Yosys" yosys -q -p "read_liberty -lib $liberty; read_slang $sources --top sscg_logic; hierarchy -check; proc; check -assert"

# Lint the logic in Verilator
step "linting the logic" verilator --lint-only -Wall -Wno-DECLFILENAME --top-module sscg_logic {*}$sources

# Draw the layouts into build/layout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
foreach cell {div2_cml clkbuf} {
    step "drawing layout/$cell.py" $python layout/$cell.py
}

# Extract the drawn cells and merge their parallel fingers, which the benches simulate
foreach cell {div2_cml clkbuf} {
    step "extracting $cell" signoff extract -D ${cell}_netlist= signoff/$cell.toml $cell
    step "merging the fingers of $cell" python3 layout/merge_fingers.py build/extracted/$cell.spice build/layout/$cell.spice
}

puts "build: done in $out"
