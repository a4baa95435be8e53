foreach name {SEQ_FLOW_RESULTS SEQ_SLOW_LIB SEQ_FAST_LIB SEQ_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
set results $::env(SEQ_FLOW_RESULTS)

# routed design at both corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3

# Nets with two or more pins and no wire count as unrouted.
set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    } else {
        incr routed
    }
}
puts "routed nets $routed"
puts "unrouted nets $unrouted"
