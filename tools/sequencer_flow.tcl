# ---------------------------------------------------------------
# sequencer_flow.tcl  checks of the routed sequencer in OpenROAD
# ---------------------------------------------------------------

set results $::env(SEQUENCER_RESULTS)

# antenna check, without timing
if {$::env(SEQUENCER_CHECK) eq "antenna"} {
  read_db $results/6_final.odb
  puts "== antenna"
  check_antennas
  puts "== end"
  exit
}

# One corner
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The derate is set here as well, so that the check does not rest on the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

puts "== parasitics"
report_parasitic_annotation
puts "== check_setup"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== setup"
report_checks -path_delay max -digits 4
puts "== hold"
report_checks -path_delay min -digits 4
puts "== end"
