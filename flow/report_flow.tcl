# Final timing at both corners, antennas and unrouted nets of the routed sequencer

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# The platform has one extraction rule set, so both corners get its parasitics
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Slack tables
foreach corner {slow fast} {
    foreach delay {max min} {
        puts "== slack $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
        puts "== end"
    }
}

# Antennas
set antenna [check_antennas]
puts "antenna_violations = $antenna"

# Unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
