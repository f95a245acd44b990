# Logic constraints

source /opt/signoff/sdc.tcl

# Define the reference clock at 150 MHz
create_clock -name ref_clk -period 6.666 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budget the register bus from a master on ref_clk
set outside [at_mean_arrival ref_clk]
set bus [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$outside -max 2.0 $bus
set_input_delay {*}$outside -min 0.1 $bus

# Bound the asynchronous inputs
# Each one ends on a synchroniser, so the input delay is a plain zero on the ideal edge and only the bounds below
# apply. The Johnson state of fm moves every 0.5 ns: its four bits reach their synchroniser within 0.4 ns, so
# that a sample is one state or its neighbour. The path of div_clk shifts the lock window, so it is kept short too.
set asynchronous [get_ports {fm[*] div_clk cmp_out ready rst_n}]
set_input_delay -clock ref_clk 0.0 $asynchronous
# Prescaler state, one core-clock period apart
set_max_delay -ignore_clock_latency -from [get_ports {fm[*]}] 0.4
# MMD output, sampled on the falling edge for the lock window
set_max_delay -ignore_clock_latency -from [get_ports div_clk] 0.5
# Comparator, bias flag and reset
set_max_delay -ignore_clock_latency -from [get_ports {cmp_out ready rst_n}] 2.0
# A synchroniser has no hold requirement on its input
set_false_path -hold -from $asynchronous

# Budget read data, status and the analog controls
set controls [get_ports {prdata[*] lock cal_err irq en vsel[*] hold band[*] icp[*] mon_sel mon_pol mon_swap mon_code[*] cmp_clk}]
set_output_delay {*}$outside -max 2.0 $controls
set_output_delay {*}$outside -min 0.0 $controls

# Give the read mux two cycles from the bus to prdata
# The master holds psel, pwrite and paddr from the setup cycle through the access cycle and takes prdata at
# the end of the access cycle, so the path from those inputs through the combinational read mux has two cycles.
set_multicycle_path 2 -setup -from [get_ports {psel pwrite paddr[*]}] -to [get_ports {prdata[*]}]
set_multicycle_path 1 -hold -from [get_ports {psel pwrite paddr[*]}] -to [get_ports {prdata[*]}]

# Budget the divider word and the cancelling word
# p is launched on the falling edge and the MMD loads it at the next rising edge, so it has half a period less
# the MMD's setup and wire. qnc leaves on the falling edge too and the DAC latches it when the divider's pulse
# starts, at about the same point, so it gets the same budget, as does the DAC's enable qnc_en.
set words [get_ports {p[*] qnc[*] qnc_en}]
set_output_delay {*}$outside -max 1.5 $words
set_output_delay {*}$outside -min 0.0 $words
