set clock_period 10.0

# CLOCKS
create_clock -name clk -period $clock_period [get_ports clk]

# The clock gate is a latch and an AND gate. Behind it OpenSTA would trace a divided clock's late
# latency through the latch, which overstates it, so the gated clock is a combinational generated
# clock of its own and the master of the divided ones.
create_generated_clock -name gclk -combinational -source [get_ports clk] [get_pins u_cg/GCLK]

# DIVIDED CLOCKS
# Bits 1 to 3 of the ripple counter toggle on the fall of the bit below, through the inverter
# after its register. Each divided clock is declared on the clock pin of the register that it
# drives. On the inverter's output it would be lost: the flow clones that inverter for each of
# its loads before the tree is built (repair_clock_inverters), and the tree builder then crashes.
proc register_of {net} {
    set driver [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $driver] != 1} { error "akela_seq.sdc: no single driver of $net" }
    set register [get_cells -of_objects $driver]
    if {[llength [get_pins -of_objects $register -filter "is_clock"]] != 1} {
        error "akela_seq.sdc: $net is not driven by a register"
    }
    return $register
}

set master gclk
set master_pin [get_pins u_cg/GCLK]
foreach bit {1 2 3} {
    set name cnt_div[expr {1 << $bit}]
    set pin [get_pins -of_objects [register_of "cnt\[$bit\]"] -filter "is_clock"]
    create_generated_clock -name $name -source $master_pin -master_clock $master -divide_by 2 $pin
    set master $name
    set master_pin $pin
}

# The first edge of a divided clock comes two gated-clock periods after sync2 releases the
# counter, because cnt[0] has to rise and fall first. A removal check of that release at bits 1
# to 3 against the same gated edge is false, and the flow would otherwise repair it with 6.7 ns of
# delay cells on sync2.
set counter_clears {}
foreach bit {1 2 3} {
    lappend counter_clears [get_pins -of_objects [register_of "cnt\[$bit\]"] -filter "name == RESET_B"]
}
set_false_path -hold -from [register_of sync2] -to $counter_clears

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# en and rst_n are asynchronous. They reach the clock gate's latch, the synchroniser's first
# stage and the registers' clears, so they keep a bound of half a period and no hold check.
set async_inputs [get_ports {en rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay [expr {$clock_period / 2}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# fast_cycles is changed only while asleep, when done and the counter are held cleared
set_input_delay 0.0 -clock clk [get_ports {fast_cycles[*]}]
set_false_path -from [get_ports {fast_cycles[*]}]

# the analog blocks take pwr_on, fast and ready unclocked: a bound of half a period, no hold check
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay [expr {$clock_period / 2}] -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
