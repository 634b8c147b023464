# Reports that flow/viora_flow.py reads, written on the final design with its extracted parasitics

set checks $::env(REPORTS_DIR)/viora_checks.rpt
puts "Writing $checks"
set file [open $checks w]
puts $file "begin check_setup"
close $file
check_setup -verbose -no_clock -generated_clocks -multiple_clock -loops >> $checks
set file [open $checks a]
puts $file "end check_setup"
close $file

foreach scene {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $scene -format full_clock_expanded \
      > $::env(REPORTS_DIR)/viora_${scene}_${delay}.rpt
  }
}
