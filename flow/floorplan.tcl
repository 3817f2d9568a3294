# ------------------------------------------------------------------
# floorplan.tcl : rows, tracks, taps and supply grid
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

# ==================================================================
# Netlist
# ==================================================================

read_views
require $netlist "netlist"
read_verilog $netlist
link_design $design

# ==================================================================
# Rows
# ==================================================================

set core_x0 [expr $margin_sites * $site_width]
set core_y0 [expr $margin_rows * $row_height]
set core_x1 [expr $core_x0 + $core_sites * $site_width]
set core_y1 [expr $core_y0 + $core_rows * $row_height]
set die_x1  [expr $core_x1 + $margin_sites * $site_width]
set die_y1  [expr $core_y1 + $margin_rows * $row_height]

initialize_floorplan -site $site \
    -die_area  [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

set rows [llength [[ord::get_db_block] getRows]]
if { $rows != $core_rows } {
    error "flow: the floorplan has $rows rows, not $core_rows"
}

# ==================================================================
# Tracks
# ==================================================================

# li1, met1 and met2 on the row template, met3 to met5 from the kit
foreach layer {li1 met1 met2} {
    lassign $tracks($layer) x_offset x_pitch y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
require $kit_tracks "track file"
set kit [open $kit_tracks]
set upper {}
foreach line [split [read $kit] "\n"] {
    if { [regexp {^\s*make_tracks\s+(met[345])\s} $line -> layer] } {
        eval $line
        lappend upper $layer
    }
}
close $kit
if { [lsort $upper] ne {met3 met4 met5} } {
    error "flow: $kit_tracks gives tracks for {$upper}, not for met3, met4 and met5"
}

# ==================================================================
# Taps
# ==================================================================

tapcell -distance $tap_distance -tapcell_master $tap_cell

# ==================================================================
# Supply grid
# ==================================================================

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins $stripe_layer
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer $stripe_layer -width $stripe_width \
    -pitch $stripe_pitch -offset $stripe_offset -extend_to_boundary
add_pdn_connect -grid core -layers [list met1 $stripe_layer]
pdngen

save $block_dir/1_floorplan.odb
