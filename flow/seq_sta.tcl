read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)

# Parasitics are extracted from the routed wires by OpenRCX with the platform's rules, then
# scaled up at slow and down at fast because the rules hold one nominal corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
set factor $::env(SEQ_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(SEQ_SPEF)

# the sdc carries the 5% derate
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose

# cells and area without fillers
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "corner $::env(SEQ_CORNER) setup_slack_ns = [format %.3f $setup]"
puts "corner $::env(SEQ_CORNER) hold_slack_ns = [format %.3f $hold]"
puts "corner $::env(SEQ_CORNER) cells = $cells"
puts "corner $::env(SEQ_CORNER) area_um2 = [format %.1f $area]"
