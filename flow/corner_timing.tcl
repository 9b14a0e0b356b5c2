# one corner of the routed controller, with its own Liberty alone and parasitics extracted afresh
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]

if { ![check_setup -verbose] } {
  error "the constraints leave a clock, a port or an endpoint unconstrained"
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

if { [info exists ::env(CORNER_VCD)] } {
  # the ports take their activity from the logic bench's dump, and the timer propagates it to inner nets
  read_vcd -scope sar_ctrl_tb/dut $::env(CORNER_VCD)
  report_power -digits 4 > $::env(CORNER_REPORT)
} else {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_checks -path_delay min_max -digits 3 > $::env(CORNER_REPORT)
}
