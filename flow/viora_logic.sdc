# CLOCKS
# The rings run up to about 204 MHz at fast. The oscillator clocks take 3.6 ns against the
# architecture's 250 MHz budget.
set clk_period 20.0
set osc_period 3.6

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name osc1 -period $osc_period [get_ports osc1]
create_clock -name osc2 -period $osc_period [get_ports osc2]

# RIPPLE STAGES
# Synthesis has no falling-edge register, so each stage is a rising-edge register behind an
# inverter with an ABC name that changes from run to run. The stages are found by their own
# register names (path1.total[2] to [9] as synthesised), and each generated clock sits on the
# register's clock pin, because one on a Q pin or an inverter output crashes clock tree synthesis.
proc ripple_clock_pins {path} {
  set stages {}
  foreach cell [get_cells *] {
    if {[regexp "^${path}\\.\\w+\\\[(\\d+)\\\]\\\$_DFF_N" [get_full_name $cell] -> bit]} {
      foreach pin [get_pins -of_objects $cell] {
        if {[get_property $pin is_register_clock]} {
          lappend stages [list $bit $pin]
        }
      }
    }
  }
  if {[llength $stages] != 8} {
    error "found [llength $stages] ripple stages in $path, expected 8"
  }
  set pins {}
  foreach stage [lsort -integer -index 0 $stages] {
    lappend pins [lindex $stage 1]
  }
  return $pins
}

foreach {path osc} {path1 osc1 path2 osc2} {
  set pins [ripple_clock_pins $path]
  create_generated_clock -name ${osc}_stage0 -source [get_ports $osc] -divide_by 4 -invert \
    [lindex $pins 0]
  for {set stage 1} {$stage < 8} {incr stage} {
    set below [expr {$stage - 1}]
    create_generated_clock -name ${osc}_stage$stage -source [lindex $pins $below] \
      -master_clock ${osc}_stage$below -divide_by 2 -invert [lindex $pins $stage]
  }
}

# The window reaches each path through its two-flop synchroniser, and the counts are read
# 100 ns after the window closes, so the three families share no timed path.
set_clock_groups -asynchronous \
  -group [get_clocks clk] \
  -group [get_clocks {osc1 osc1_stage*}] \
  -group [get_clocks {osc2 osc2_stage*}]

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs -no_clocks] [get_ports {osc1 osc2}]]
set_output_delay $io_delay -clock clk [delete_from_list [all_outputs] [get_ports {gate1 gate2}]]

# The gates drive the pumps in their own ring's domain.
set_output_delay [expr {0.2 * $osc_period}] -clock osc1 [get_ports gate1]
set_output_delay [expr {0.2 * $osc_period}] -clock osc2 [get_ports gate2]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
