# The LVS netlist of eslice_block, run by OpenROAD:
#   openroad -no_init -exit <run folder>/cdl.tcl
# where cdl.tcl (written by tcl/eslice/block.tcl) sets
#   odb      the routed, filled database (flow's 6_final.odb)
#   masters  the CDL files of every master (the kit's standard cells,
#            the macro)
#   out      the CDL to write
# and then sources this file.  Filler cells are written too
# (-include_fillers): the layout holds them, and LVS compares every
# instance.
foreach f [concat [list $odb] $masters] {
    if {![file readable $f]} {error "block_cdl: cannot read $f"}
}
read_db $odb
write_cdl -include_fillers -masters $masters $out
if {![file exists $out] || [file size $out] == 0} {error "block_cdl: no CDL written to $out"}
puts "@@ESLICE cdl $out"
