# ------------------------------------------------------------------
# place.tcl : signal pins, global and detailed placement
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

read_block $block_dir/2_phases.odb

# ==================================================================
# Signal pins
# ==================================================================

# The phase pins already sit on their spines at the lower edge, so the
# signal pins take the left and right edges.
place_pins -hor_layers met3 -ver_layers met2 \
    -exclude bottom:* -exclude top:* -min_distance 2

# ==================================================================
# Placement
# ==================================================================

global_placement -density $place_density
detailed_placement
improve_placement -random_seed $place_seed
check_placement -verbose

save $block_dir/3_place.odb
