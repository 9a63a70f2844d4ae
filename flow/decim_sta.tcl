# Hosta sinc3 decimator, sign-off timing at one Liberty corner

foreach name {DECIM_ODB DECIM_SPEF DECIM_LIB DECIM_SDC DECIM_CORNER} {
  if {![info exists ::env($name)]} {
    puts stderr "decim_sta: $name is not set"
    exit 1
  }
}

# Load the routed design with this corner's Liberty alone
read_db $::env(DECIM_ODB)
read_liberty $::env(DECIM_LIB)
read_sdc $::env(DECIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DECIM_SPEF)

# Print the worst slack of each check
# OpenSTA returns a huge number when no path is constrained, so the script fails instead.
foreach {check mode} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $mode]]
  if {abs($slack) > 1e6} {
    puts stderr "decim_sta: no constrained $check path at $::env(DECIM_CORNER)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $check $::env(DECIM_CORNER) $slack]
}

# Keep the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -from [all_registers] -to [all_registers] -digits 3
exit 0
