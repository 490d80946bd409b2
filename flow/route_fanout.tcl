# Fanout after the detailed router's antenna repair
# The detailed router's own antenna repair can put diodes on a net that already drives 8 pins, past
# the Liberty fanout limit, and nothing repairs the design after it. Any such net is buffered, and
# the changed nets are placed and routed again. The sinks are counted in the database, because
# sta::max_fanout_violation_count crashes in this step.
set fanout_limit 8
set crowded_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] != "SIGNAL"} {
        continue
    }
    set sinks 0
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            incr sinks
        }
    }
    if {$sinks > $fanout_limit} {
        puts "[$net getName] drives $sinks pins"
        incr crowded_nets
    }
}

if {$crowded_nets > 0} {
    estimate_parasitics -global_routing
    global_route -start_incremental
    repair_design
    detailed_placement
    global_route -end_incremental
    detailed_route {*}$::all_args
}
