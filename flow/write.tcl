# ------------------------------------------------------------------
# write.tcl : final database, DEF and netlist of the block
# ------------------------------------------------------------------

source [file join [file dirname [info script]] config.tcl]

read_block $block_dir/6_route.odb

save $block_dir/$design.odb
write_def $block_dir/$design.def
puts "flow: wrote $block_dir/$design.def"

# netlist for the gate-level simulation
write_verilog $block_dir/${design}_routed.v
puts "flow: wrote $block_dir/${design}_routed.v"
