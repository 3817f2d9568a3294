# ------------------------------------------------------------------
# coupling.tcl : hierarchical Magic extraction of the streamed block
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/coupling.tcl

set design lowtide_shift

# ==================================================================
# Helpers
# ==================================================================

proc fail {message} {
    puts stderr "coupling: $message"
    exit 1
}

# component names of the routed DEF
proc components {path} {
    set names {}
    set inside 0
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp {^COMPONENTS\s+\d+} $line]} {
            set inside 1
        } elseif {[regexp {^END COMPONENTS} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*-\s+(\S+)\s+\S+} $line -> name]} {
            lappend names $name
        }
    }
    close $channel
    return [lsort $names]
}

# ==================================================================
# Extraction
# ==================================================================

proc extract_block {} {
    global design
    if {![info exists ::env(BLOCK_DIR)] || $::env(BLOCK_DIR) eq ""} { fail "BLOCK_DIR is not set" }
    set block  [file normalize $::env(BLOCK_DIR)]
    set gds    [file join $block $design.gds]
    set def    [file join $block $design.def]
    set folder [file join $block magic]

    foreach path [list $gds $def] {
        if {![file isfile $path]} { fail "$path is missing" }
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.ext] { file delete $old }

    # the via cells of the DEF go into the top cell, so that the top holds
    # all of the routing and its uses are the placed cells alone
    drc off
    gds flatglob VIA_*
    gds read $gds
    if {[cellname list exists $design] eq "0"} { fail "$gds holds no cell $design" }
    load $design
    select top cell

    # use ids come from GDS property 61, written by lowtide/block/stream.py
    set uses  [lsort [instance list children]]
    set names [components $def]
    if {$uses ne $names} {
        set missing [list]
        set extra   [list]
        foreach name $names { if {$name ni $uses} { lappend missing $name } }
        foreach use $uses { if {$use ni $names} { lappend extra $use } }
        fail "use ids of $gds differ from the components of $def: missing [lrange $missing 0 9], not in the DEF [lrange $extra 0 9]"
    }
    puts "coupling: [llength $uses] uses named as the DEF components"

    cd $folder
    extract do capacitance
    extract do coupling
    extract do adjust
    extract no resistance
    extract all
    if {![file isfile [file join $folder $design.ext]]} { fail "Magic wrote no $design.ext" }
    puts "coupling: wrote [llength [glob -directory $folder *.ext]] .ext files in $folder"
}

# A Tcl error leaves Magic at its prompt and then exits 0, so every error
# leaves through fail.
if {[catch extract_block message]} {
    fail $message
}
exit 0
