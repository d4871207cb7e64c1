# ==============================================================================
# final_report.tcl
# Slack at each corner and power-down leakage
# ==============================================================================

# ------------------------------------------------------------------------------
# Worst slack at each corner
# ------------------------------------------------------------------------------
# The stock reports give only the worst over all corners.
set time_unit [sta::unit_scale_abbrev_suffix time]
foreach corner $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    set slack [sta::worst_slack $flag -corner $corner]
    puts [format "corner_slack %s %s %.4f %s" $corner $check $slack $time_unit]
  }
}

# ------------------------------------------------------------------------------
# Power-down leakage
# ------------------------------------------------------------------------------
# EN low with CLK running, so the clock gate stays shut.
set_power_activity -input_ports [get_ports en]     -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n]  -activity 0 -duty 1
set_power_activity -input_ports [get_ports settle*] -activity 0 -duty 0.5

puts "power_down_report typ"
report_power -corner typ -digits 6
