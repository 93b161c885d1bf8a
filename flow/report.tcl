# ==============================================================================
# report.tcl    Per-corner slack of the routed gain decoder
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Paths to every output and from every input, per corner
# ------------------------------------------------------------------------------

set report [open $::env(REPORT_FILE) w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    foreach port [get_ports -quiet [all_outputs]] {
      set name [get_full_name $port]
      puts $report "path $corner $delay $name"
      sta::redirect_string_begin
      report_checks -corner $corner -path_delay $delay -to $port -format end
      puts $report [sta::redirect_string_end]
    }
    foreach port [get_ports -quiet [all_inputs]] {
      set name [get_full_name $port]
      puts $report "path $corner $delay $name"
      sta::redirect_string_begin
      report_checks -corner $corner -path_delay $delay -from $port -format end
      puts $report [sta::redirect_string_end]
    }
  }
}

# ------------------------------------------------------------------------------
# Slew, capacitance and fanout limits of the Liberty files
# ------------------------------------------------------------------------------

# sta::max_fanout_violation_count crashes OpenROAD on this design, so the
# violators are counted from report_check_types
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set text [sta::redirect_string_end]
puts $report "electrical [regexp -all {\(VIOLATED\)} $text]"
close $report
