# ------------------------------------------------------------------
# config.tcl : inputs and numbers of the lowtide_shift flow
# ------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]

foreach name {PDK_ROOT FLOW_HOME BLOCK_DIR} {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "flow: $name is not set"
    }
}
set block_dir $::env(BLOCK_DIR)

# ==================================================================
# Library
# ==================================================================

# cells, site, rails and tracks, written by flow/run.py from the cell
# registry and the row template
set library [file join $block_dir library.tcl]
if { ![file readable $library] } {
    error "flow: $library is missing; flow/run.py writes it before the first step"
}
source $library

# ==================================================================
# Inputs
# ==================================================================

set design     lowtide_shift
set tech_lef   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set site_lef   $root/lef/${site}_site.lef
set liberty    $root/lib/lowtide__tt_025C_1v80.lib
set netlist    $root/block/$design.v
set kit_tracks $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
set rcx_rules  $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

set cell_lef {}
foreach cell $cells {
    lappend cell_lef $root/lef/$cell.lef
}

# ==================================================================
# Floorplan
# ==================================================================

set core_rows       5
set core_sites      122
set margin_sites    12        ;# left and right, each holds a phase spine
set margin_rows     1         ;# below and above
set tap_cell        lowtide__tap_1
set tap_distance    14
set fill_cell       lowtide__fill_1

foreach cell [list $tap_cell $fill_cell] {
    if { $cell ni $cells } {
        error "flow: $cell is not a cell of $library"
    }
}

# ==================================================================
# Placement
# ==================================================================

set place_density   0.90
set place_seed      7

# ==================================================================
# Supplies
# ==================================================================

set stripe_layer    met4
set stripe_width    1.6
set stripe_pitch    27.14
set stripe_offset   13.57

# ==================================================================
# Routing
# ==================================================================

set signal_layers   met1-met4
set dual_rail_pins  {IN INb OUT OUTb}
set ndr_name        dual_rail
set route_seed      7
set route_iterations 64
set threads         2

# ==================================================================
# Steps
# ==================================================================

proc require {path what} {
    if { ![file readable $path] } {
        error "flow: $what $path is missing"
    }
}

proc read_block {odb} {
    require $odb "database"
    read_db $odb
}

proc read_views {} {
    global tech_lef site_lef cell_lef liberty
    require $tech_lef "technology LEF"
    require $site_lef "site LEF"
    foreach lef $cell_lef {
        require $lef "cell LEF"
    }
    require $liberty "Liberty"

    read_lef $tech_lef
    read_lef $site_lef
    foreach lef $cell_lef {
        read_lef $lef
    }
    read_liberty $liberty
}

proc save {odb} {
    write_db $odb
    puts "flow: wrote $odb"
}

set_thread_count $threads
