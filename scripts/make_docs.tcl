# `make docs`: rewrites what docs/ shows of the design (scripts/docs.tcl):
# the datasheet section of docs/dice_latch.md, from the committed Liberty
# (views/lib) and the kit's, and the pictures of dice_latch, its abutment
# array, reg1x2 and the block, drawn from the GDS of the last main job
# (`make`).  Magic exits 0 after a script error, so the exit code is set
# here.
if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require eslice
    source [file join $eslice::root scripts docs.tcl]
    eslice::docs::make
} err]} {
    puts "make docs: $err"
    exit 1
}
puts "make docs: done"
exit 0
