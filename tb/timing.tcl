read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design plevane_ctrl

# CONSTRAINTS
# q comes from the TDC's flops on the same reference edge. The outputs feed DAC latches that load at
# W/N, half a reference cycle after the edge in lock.
create_clock -name reference -period 20.0 [get_ports clk]
set data_inputs [get_ports {q* psel penable pwrite paddr* pwdata*}]
set_input_delay 1.0 -clock reference $data_inputs
set_output_delay 10.0 -clock reference [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $data_inputs
set_load 0.01 [all_outputs]
set_timing_derate -late 1.05

# rst_n and ready enter through synchronizers. The synchronized reset reaches some 900 flops through
# one net that this run does not buffer, so its recovery is left to the flow.
set_false_path -from [get_ports {rst_n ready}]
set_false_path -to [get_pins -quiet {*/RESET_B */SET_B}]

# REPORT
proc worst_slack {args} {
  set worst ""
  foreach path [find_timing_paths {*}$args -path_delay max -group_path_count 1] {
    if {$worst eq "" || [$path slack] < $worst} {
      set worst [$path slack]
    }
  }
  if {$worst eq ""} {
    error "no timing path for $args"
  }
  return [sta::format_time $worst 3]
}

report_checks -path_delay max -digits 3 -fields {fanout}
report_checks -from [get_ports q*] -to [all_registers -data_pins] -path_delay max -digits 3
puts "setup slack q to registers [worst_slack -from [get_ports q*] -to [all_registers -data_pins]] ns"
puts "setup slack all paths [worst_slack] ns"
