# eucvec_dec: the routed netlist and its extracted parasitics timed at one corner, one Liberty view
# loaded, with the committed SDC and the built clock tree propagated (flow/run.sh calls it once a
# view, with OpenSTA). Environment: STA_LIB (the view), STA_RESULTS (the flow's results folder),
# STA_REPORT (the report written, read by meas.flow).
set sdc [file join [file dirname [file normalize [info script]]] eucvec_dec.sdc]
set report $::env(STA_REPORT)
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design eucvec_dec
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

# What the figures rest on: the view; the drivers that the parasitics leave out, beside the drivers
# that have no load (a tie cell's unused output, an adder's unused sum), which are the only ones
# allowed to be left out; any unconstrained endpoint, loop or unclocked register.
set fh [open $report w]
puts $fh "liberty $::env(STA_LIB)"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} { continue }
  set net [get_nets -quiet -of_objects $pin]
  set loads 0
  if {$net ne "NULL" && [llength $net] == 1} {
    foreach other [get_pins -quiet -of_objects $net] {
      if {[get_property $other direction] eq "input"} { incr loads }
    }
    incr loads [llength [get_ports -quiet -of_objects $net]]
  }
  if {$loads == 0} { puts $fh "driver without load [get_full_name $pin]" }
}
close $fh
report_parasitic_annotation -report_unannotated >> $report
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report
# The figures: worst setup (max) and hold (min) slack over every path, recovery and removal too
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
