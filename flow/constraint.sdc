# MASTER CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs] ;# kit buffer ahead of the channel, with its wire

# SYNCHRONOUS PORTS
# ck clocks nothing in this block and goes to the channel's phase generator, so it is
# timed as an output like sp and sn rather than given a generated clock.
set host_inputs [get_ports {polarity lead_us[*] pulse_us[*] tail_us[*]}]
set_input_delay -clock clk -max 40 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs
set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# Each enters a two-stage synchroniser, so it keeps a bound and loses its hold check.
set async_inputs [get_ports {rst_n stim fast_hold}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK SWITCH
# The fast gate's register meets clk in one cell ahead of ck. The gate must change inside
# the low half of clk as that cell sees it, or ck gets a runt. The cell is found by its
# connections, since synthesis names it and hold repair may buffer the way to it.
set switch_pins {}
set gate_output [get_pins -of_objects [get_nets fast_gate] -filter "direction == output"]
foreach enable [get_fanout -from $gate_output -flat] {
  if {[get_property $enable direction] ne "input" || [llength [get_property $enable clocks]]} {
    continue
  }
  foreach pin [get_pins -of_objects [get_cells -of_objects $enable] -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] && ![get_property $pin is_register_clock]} {
      lappend switch_pins $pin $enable
    }
  }
}
if {[llength $switch_pins] != 2} {
  error "clock switch: no single cell where fast_gate meets clk"
}
lassign $switch_pins switch_clock switch_enable

# A data check is zero-cycle, so the multicycle paths move its setup check to the next
# rising edge and its hold check to the falling edge that launches the gate.
set_data_check -rise_from $switch_clock -to $switch_enable -setup 0
set_data_check -fall_from $switch_clock -to $switch_enable -hold 0
set_multicycle_path -setup 1 -to $switch_enable
set_multicycle_path -hold -1 -to $switch_enable
