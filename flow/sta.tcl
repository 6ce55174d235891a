# ==============================================================================
# sta.tcl    Derated timing of the routed sequencer at one corner
# ==============================================================================

# Design
read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Constraint check
# The counters are clocked through the clock gate. A register that the clock
# does not reach, or an endpoint left unconstrained, would drop out of the
# slacks below, so either stops the run.
if {![check_setup -verbose]} {
  error "check_setup found unclocked registers or unconstrained endpoints"
}

report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -format end -group_path_count 100 -digits 4

# Worst paths
report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(STA_SETUP_REPORT)
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(STA_HOLD_REPORT)
