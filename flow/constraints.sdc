source /opt/signoff/sdc.tcl

set ref_period 13.333
set fb_period 2.857
set mon_period 5.714

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name mon -period $mon_period [get_ports mon]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {rst_n addr[*] wdata[*] we}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat [get_ports {ref_clk fb mon}] $inputs]
set_load 0.01 $outputs

# register port, against the reference at its registers
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# each crossing is bounded into its synchroniser's first stage and has no hold check there. A Gray
# count may skew by less than one cycle of its own clock, a single bit by less than one cycle of the
# clock that samples it
proc first_stage {name} {
    return [get_pins "$name.stage*/D"]
}

# fb and mon counts and the watchdog flag into the reference
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [first_stage detector.gray_in]
set_false_path -hold -from [get_clocks fb] -to [first_stage detector.gray_in]
set_max_delay -ignore_clock_latency $mon_period -from [get_clocks mon] -to [first_stage frequency.gray_in]
set_false_path -hold -from [get_clocks mon] -to [first_stage frequency.gray_in]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks fb] -to [first_stage live_in]
set_false_path -hold -from [get_clocks fb] -to [first_stage live_in]

# reference toggle and clear toggle into fb
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [first_stage guard.toggle_in]
set_false_path -hold -from [get_clocks ref_clk] -to [first_stage guard.toggle_in]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [first_stage guard.clear_in]
set_false_path -hold -from [get_clocks ref_clk] -to [first_stage guard.clear_in]

# the run enable resets both flops of its synchroniser, so their reset pins are that crossing's first stage
set run_reset [get_pins guard.run_sync.*/RESET_B]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to $run_reset
set_false_path -hold -from [get_clocks ref_clk] -to $run_reset

# rst_n resets both flops of the fb and mon reset synchronisers. It has the register port's timing,
# so the reference period bounds it. Synthesis merges the detector's fb reset synchroniser into the
# watchdog's, which has the same inputs, so only the watchdog's is named
set chip_reset [get_pins {guard.chip_sync.*/RESET_B frequency.mon_reset.*/RESET_B}]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n] -to $chip_reset
set_false_path -hold -from [get_ports rst_n] -to $chip_reset

# lock and lol, and their copies in the status register, take the watchdog's fb flags with no
# reference stage, so these ports are bounded but not held
set flag_ports [get_ports {lock lol rdata[0] rdata[1]}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks fb] -to $flag_ports
set_false_path -hold -from [get_clocks fb] -to $flag_ports
