# Slew and load limits of a two-stage chain

# Write the chain netlist
set netlist [file join $run_dir chain.v]
set stream [open $netlist w]
puts $stream "module chain (in, out);
  input in;
  output out;
  wire n1;
  $cell u1 (.$in_pin\(in), .$out_pin\(n1));
  $cell u2 (.$in_pin\(n1), .$out_pin\(out));
endmodule"
close $stream

# Read and link
read_liberty $liberty
read_verilog $netlist
link_design chain

# Set command units
set_cmd_units -time ns -capacitance pF

# Drive in, load n1 (ns, pF)
set_input_transition $slew [get_ports in]
set_load $load [get_nets n1]

# Report worst pins, showing both limits exist
puts "limits worst"
report_check_types -max_slew -max_capacitance -digits 6 -no_line_splits

# Report violators
puts "limits violators"
report_check_types -max_slew -max_capacitance -violators -digits 6 -no_line_splits
puts "limits end"
