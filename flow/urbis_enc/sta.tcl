# URBIS encoder timing at one corner

# Load the routed design
foreach liberty $::env(ENC_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(ENC_NETLIST)
link_design urbis_enc
read_sdc $::env(ENC_SDC)
read_spef $::env(ENC_SPEF)
set_propagated_clock [all_clocks]

# Set the derates here too, so that the figures never depend on the SDC
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Check the constraints
# rst_n has no input delay on purpose, because set_max_delay bounds it.
check_setup -verbose -no_clock -no_output_delay -multiple_clock -unconstrained_endpoints \
  -loops -generated_clocks > check_setup.txt

# List drivers of loaded nets that the SPEF left out
report_parasitic_annotation -report_unannotated > annotation.txt
set unannotated [open unannotated.txt w]
set annotation [open annotation.txt]
foreach line [split [read $annotation] "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    set net [get_nets -quiet $name]
  } else {
    set net [get_nets -quiet -of_objects $pin]
  }
  # get_nets gives NULL, not an empty list, for a pin that is left open.
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads] > 0} {
    puts $unannotated $name
  }
}
close $annotation
close $unannotated

# Write the worst path to every endpoint
report_checks -path_delay max -format json -group_path_count 100000 > setup.json
report_checks -path_delay min -format json -group_path_count 100000 > hold.json

# Print the worst paths for the log
report_checks -path_delay max -fields {slew capacitance} -digits 3
report_checks -path_delay min -fields {slew capacitance} -digits 3
