# ------------------------------------------------------------------
# route.tcl : signal routing with double spacing on dual-rail nets
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

read_block $block_dir/5_fill.odb

# ==================================================================
# Dual-rail nets
# ==================================================================

set block [ord::get_db_block]
foreach phase {phi1 phi2} {
    set net [$block findNet $phase]
    if { $net eq "NULL" || ![$net isSpecial] } {
        error "flow: $phase is not a special net, so the router would take it for a signal"
    }
}

create_ndr -name $ndr_name -spacing *2 -width *1
set dual_rail {}
foreach inst [$block getInsts] {
    if { [$inst findITerm PHI] eq "NULL" } {
        continue
    }
    foreach pin $dual_rail_pins {
        set term [$inst findITerm $pin]
        if { $term eq "NULL" || [$term getNet] eq "NULL" } {
            error "flow: [$inst getName] has no net on $pin"
        }
        lappend dual_rail [[$term getNet] getName]
    }
}
set dual_rail [lsort -unique $dual_rail]
foreach name $dual_rail {
    assign_ndr -ndr $ndr_name -net $name
}
puts "flow: $ndr_name on [llength $dual_rail] nets"

# ==================================================================
# Routing
# ==================================================================

set_routing_layers -signal $signal_layers
global_route -congestion_iterations 50 -verbose
detailed_route -output_drc $block_dir/route_drc.rpt \
    -or_seed $route_seed -droute_end_iter $route_iterations -verbose 1

set violations [detailed_route_num_drvs]
puts "flow: $violations routing violations"
if { $violations != 0 } {
    error "flow: detailed routing ended with $violations violations, see $block_dir/route_drc.rpt"
}

save $block_dir/6_route.odb
