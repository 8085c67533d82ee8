# The main job (make): builds the default design and prints one verdict
# line per check.  Magic exits 0 after a script error, so every step runs
# inside catch and the script exits 1 itself on any failure.
if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require eslice
    set failed 0
    eslice::leaf dice_latch -wn 0.30 -wp 0.45
    eslice::views dice_latch
    if {[catch {eslice::check dice_latch} err]} {puts $err; incr failed}
    if {$failed} {exit 1}
} err]} {
    puts "main: $err"
    puts $::errorInfo
    exit 1
}
exit 0
