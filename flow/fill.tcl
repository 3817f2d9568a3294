# ------------------------------------------------------------------
# fill.tcl : filler cells in every free site
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

read_block $block_dir/4_taps.odb

filler_placement $fill_cell
check_placement -verbose

# ==================================================================
# Every site taken
# ==================================================================

set block [ord::get_db_block]
foreach row [$block getRows] {
    set box [$row getBBox]
    set taken 0
    foreach inst [$block getInsts] {
        set bounds [$inst getBBox]
        if { [$bounds yMin] == [$box yMin] && [$bounds xMin] >= [$box xMin] && [$bounds xMax] <= [$box xMax] } {
            set taken [expr $taken + [$bounds getDX]]
        }
    }
    if { $taken != [$box dx] } {
        error "flow: [$row getName] has [expr ([$box dx] - $taken) / 1000.0] um left unfilled"
    }
}

save $block_dir/5_fill.odb
