# One corner of the routed sequencer, with parasitics extracted for that corner alone

foreach name {STA_ODB STA_LIB STA_RULES STA_SPEF} {
  set $name $env($name)
}

read_db $STA_ODB
read_liberty $STA_LIB
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $STA_RULES
write_spef $STA_SPEF
read_spef $STA_SPEF

# Every endpoint must be constrained, or a slack would leave paths out.
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

foreach {figure side} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} {
    error "$figure: no constrained path"
  }
  puts [format "%s = %.3f" $figure $slack]
}
