current_design laitra_logic

# Every pattern must match, so that a renamed register stops the flow rather than dropping its constraint.
proc matching {command patterns} {
    set objects {}
    foreach pattern $patterns {
        set found [$command -quiet $pattern]
        if {[llength $found] == 0} {
            error "$command $pattern matches nothing"
        }
        lappend objects {*}$found
    }
    return $objects
}

# CLOCKS
# The feedback clock is constrained at its fastest, the top of code 0 (up to 4.76 GHz over 32 across
# the corners and crossings), because the band counter runs through every band during the search.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name fb_clk -period 6.7 [get_ports fb_clk]

# The toggle flip-flop divides the reference by two, and both of its edges are reference rising edges.
create_generated_clock -name logic_clk -source [get_ports ref_clk] -edges {1 3 5} \
    [matching get_pins {logic_clk$_DFF_PN0_/Q}]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
set logic_period 16.0
set ref_period 8.0
set host_inputs [matching get_ports {reg_addr* reg_wdata* reg_we}]
set host_outputs [matching get_ports {reg_rdata* lock cal_fail ref_lost}]
set analog_outputs [matching get_ports {osc_en band* trim* dac* preset clear restart arm}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs] ;# 20 fF of wire, as on the logic's pins in the loop bench

# Register interface, set up and sampled on logic clock rising edges
set_input_delay -clock logic_clk -max [expr {0.2 * $logic_period}] $host_inputs
set_input_delay -clock logic_clk -min 0.0 $host_inputs
set_output_delay -clock logic_clk -max [expr {0.2 * $logic_period}] $host_outputs
set_output_delay -clock logic_clk -min 0.0 $host_outputs

# Controls change after a logic clock edge, which is a reference edge, and the pump, detector
# and dividers act on them from the next reference edge.
set_output_delay -clock ref_clk -max [expr {0.25 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# ASYNCHRONOUS INPUTS
# Each bound below is set with -ignore_clock_latency and the hold check is removed, so only the
# wire into the first stage is held short. The input delays give the ports a clock for that.
set crossing_bound 3.0
set_input_delay -clock ref_clk 0.0 [matching get_ports {rst_n en win_low win_high late}]

# rst_n is released through a two-flop synchroniser in each domain.
set reset_pins [matching get_pins {ref_reset.*/RESET_B logic_reset.*/RESET_B fb_reset.*/RESET_B}]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_ports rst_n] -to $reset_pins
set_false_path -hold -from [get_ports rst_n] -to $reset_pins

# en, win_low and win_high each enter a two-flop synchroniser on the logic clock.
foreach {port stage} {en en_sync win_low low_sync win_high high_sync} {
    set first [matching get_pins "$stage.meta*/D"]
    set_max_delay -ignore_clock_latency $crossing_bound -from [get_ports $port] -to $first
    set_false_path -hold -from [get_ports $port] -to $first
}

# The detector latches late on the later of the reference and feedback edges, which falls within
# a nanosecond of the logic clock edge that samples it. Both samples settle for a reference period
# before the run counters read them.
set late_stages [matching get_pins {detector.late_rise*/D detector.late_fall*/D}]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_ports late] -to $late_stages
set_false_path -hold -from [get_ports late] -to $late_stages

# CROSSINGS
# Every single-bit crossing between the logic and feedback clocks enters the first stage of a
# two-flop synchroniser.
set first_stages [matching get_pins {
    done_sync.meta*/D loss_sync.meta*/D lost_sync.meta*/D
    counter.window_sync.meta*/D
    reference_watchdog.phase_sync.meta*/D
    reference_watchdog.seen_sync.meta*/D
    reference_watchdog.clear_sync.meta*/D
}]
set_max_delay -ignore_clock_latency $crossing_bound -to $first_stages
set_false_path -hold -to $first_stages

# The count and its void flag change on the feedback edge that toggles done, and the sequencer
# reads them only once done has passed its synchroniser, at least one logic period later.
set count_registers [matching get_cells {counter.count[* counter.void_flag*}]
set_max_delay -ignore_clock_latency $ref_period -from $count_registers -to [get_clocks logic_clk]
set_false_path -hold -from $count_registers -to [get_clocks logic_clk]

# lock is cleared and ref_lost set straight from the feedback domain, so that both act with the
# logic clock stopped. The host takes them as asynchronous flags.
set watchdog_flags [matching get_cells {reference_watchdog.lock_block* reference_watchdog.ref_lost*}]
set_max_delay -ignore_clock_latency $ref_period -from $watchdog_flags -to [get_ports {lock ref_lost}]
set_false_path -hold -from $watchdog_flags -to [get_ports {lock ref_lost}]
