source /opt/signoff/sdc.tcl

# CLOCKS
set ref_period 20.0
set div_period 5.5
set bus_period 10.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name pclk -period $bus_period [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# BUS
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready irq}]
set bus_outside [at_mean_arrival pclk]
set_input_delay {*}$bus_outside -max [expr {0.3 * $bus_period}] $bus_inputs
set_input_delay {*}$bus_outside -min 0.5 $bus_inputs
set_output_delay {*}$bus_outside -max [expr {0.3 * $bus_period}] $bus_outputs
set_output_delay {*}$bus_outside -min 0.0 $bus_outputs

# ANALOG CONTROLS
set analog_outputs [get_ports {en_bias en_vco en_pump band[*] nsel[*] iptrim[*] cal_force cal_tap[*] frac_en}]
set ref_outside [at_mean_arrival ref_clk]
set_output_delay {*}$ref_outside -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay {*}$ref_outside -min 0.0 $analog_outputs

# MODULUS
# The divider latches the modulus at its load point, the rise of end2 in the chain, which comes at
# least 6.72 input periods after the fall of fdiv (the least of the fracdiv bench over its sequence
# at tt, ss and ff, both VCO settings; fdiv rises one input period after the load point, where the
# chain's end2 is retimed). The shortest input period is the fastest VCO setting, 1932 MHz at ff,
# where the least gap is 6.86 input periods.
# Every div_clk register is inverted, so at_mean_arrival has no reference pin and the budget
# starts at the slow corner's mean clock arrival at the registers.
set vco_period [expr {1 / 1.932}]
set load_gap 6.75 ;# input periods from the fall of fdiv to the load point, below the least at ff
set latch_path 0.5 ;# the modulus bits' wires and the kit latch's setup in the divider
set modulus_outputs [get_ports {modulus[*]}]
set modulus_budget [expr {$load_gap * $vco_period - $latch_path + [mean_clock_arrival div_clk slow]}]
set_output_delay -clock div_clk -clock_fall -max [expr {$div_period - $modulus_budget}] $modulus_outputs
set_output_delay -clock div_clk -clock_fall -min 0.0 $modulus_outputs

# CROSSINGS
# The three clocks have no phase relation. Every crossing ends in a synchroniser or on a bus
# that is held still while it is read, so hold is cut and setup is bounded by the faster
# period without clock latency, which keeps the Gray count's bits within one fdiv cycle.
set periods [dict create ref_clk $ref_period div_clk $div_period pclk $bus_period]
dict for {launch launch_period} $periods {
  dict for {capture capture_period} $periods {
    if {$launch eq $capture} continue
    set_max_delay -ignore_clock_latency [expr {min($launch_period, $capture_period)}] \
      -from [get_clocks $launch] -to [get_clocks $capture]
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
  }
}

# RESET
# rst_n is asynchronous and is released in each domain through its reset synchroniser, so it
# is bounded like a crossing into the fastest domain.
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
