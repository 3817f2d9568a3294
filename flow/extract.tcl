# ------------------------------------------------------------------
# extract.tcl : OpenRCX parasitics of the routed block
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

read_block $block_dir/6_route.odb
require $rcx_rules "OpenRCX rule file"

# A threshold of zero keeps every coupling capacitance in the SPEF, because
# the coupling budget of the floating rails is read from it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules -coupling_threshold 0
write_spef $block_dir/$design.spef
puts "flow: wrote $block_dir/$design.spef"
