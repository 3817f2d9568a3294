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
# Inputs
# ==================================================================

set design     lowtide_shift
set cells      {lowtide__tap_1 lowtide__fill_1 lowtide__inv_1 lowtide__tie_1 lowtide__cpal_buf_1 lowtide__cpal_buf_2}
set tech_lef   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set site_lef   $root/lef/lowtide7t_site.lef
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

set site            lowtide7t
set site_width      0.46
set row_height      2.38
set core_rows       5
set core_sites      122
set margin_sites    12        ;# left and right, each holds a phase spine
set margin_rows     1         ;# below and above
set tap_cell        lowtide__tap_1
set tap_distance    14
set fill_cell       lowtide__fill_1

# ==================================================================
# Placement
# ==================================================================

set place_density   0.90
set place_seed      7

# ==================================================================
# Supplies
# ==================================================================

set rail_width      0.48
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
