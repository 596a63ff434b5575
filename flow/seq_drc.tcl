read_db $::env(SEQ_ODB)
drt::check_drc -output_file $::env(SEQ_DRC)

set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "check_drc left no DRC markers"
}
puts "route_violations = [$category getMarkerCount]"
