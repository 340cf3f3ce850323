# Sequencer corner timing

set results $::env(FLOW_RESULTS)
set report $::env(STA_REPORT)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set derate 0.05

# Load both corners
define_corners slow fast
read_liberty -corner slow $liberty/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $liberty/sg13g2_stdcell_fast_1p32V_m40C.lib

# Load the routed block
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate early and late paths
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Start the report with the time unit
set file [open $report w]
puts $file "unit: time [sta::unit_scale_abbreviation time][sta::unit_suffix time]"

# Copy the derates the tool holds
# OpenSTA has no report of its derates, so they are read back through write_sdc.
set written [file rootname $report].sdc
write_sdc -no_timestamp $written
set sdc [open $written]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    puts $file "derate: $line"
  }
}
close $sdc
close $file

# Report slack per corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "slack: $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
puts "sta: wrote $report"
