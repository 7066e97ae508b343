# =============================================================================
# report.tcl  Routed decimator's slack, power and antennas at one corner
# =============================================================================

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set report  $::env(FLOW_REPORT)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------

# The kit's extraction rules hold one corner, so the slow and fast corners
# scale every resistance and capacitance by the factor given.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(FLOW_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -digits 4 >> $report
report_checks -path_delay min -digits 4 >> $report

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

if {[info exists ::env(FLOW_VCD)]} {
    read_vcd -scope activity_tb/dut $::env(FLOW_VCD)
    report_activity_annotation >> $report
    report_power -digits 6 >> $report
}

# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------

check_antennas
