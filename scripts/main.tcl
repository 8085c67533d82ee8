# The main job (`make`): builds the default design and prints one verdict
# line per check (eslice specification, section 7, in CI order): the
# dice_latch slice and its abutment array, the two-bit macro reg1x2, and
# the OpenROAD block around it.  A step that fails is reported and the job
# goes on, so that every check prints its line; the job exits 1 when any
# step or check failed.  Magic exits 0 after a script error, so every step
# runs inside catch and the exit code is set here.
if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require eslice
    set failed {}
    # Reports of an earlier run are never shown as this run's.
    foreach c {dice_latch reg1x2 block} {
        file delete -force [file join $eslice::root build $c check.rpt]
    }
    proc step {what body} {
        upvar failed failed
        puts "== $what"
        flush stdout
        if {[catch {uplevel 1 $body} err]} {
            puts "FAILED: $what: $err"
            lappend failed $what
        }
    }
    step "leaf dice_latch"   {eslice::leaf dice_latch -wn 0.30 -wp 0.45}
    step "views dice_latch"  {eslice::views dice_latch}
    step "check dice_latch"  {eslice::check dice_latch}
    step "tile reg1x2"       {eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch}
    step "views reg1x2"      {eslice::views reg1x2}
    step "check reg1x2"      {eslice::check reg1x2}
    step "block"             {eslice::block::build reg1x2}
    step "check block"       {eslice::check block}
    # Pictures (not a check): each slice, its abutment array, the tile and
    # the block, drawn with KLayout and the kit's layer properties into
    # build/<cell>/<name>.png (scripts/docs.tcl); each one is a step
    # of its own, so that a missing GDS fails its picture alone.
    source [file join $eslice::root scripts docs.tcl]
    foreach pic [eslice::pictures::all] {
        lassign $pic name gds top folder view
        step "picture $name" [list apply {{gds top png view} {
            puts [eslice::pictures::draw $gds $top $png "" $view]
        }} [file join $eslice::root build $gds] $top \
            [file join $eslice::root build $folder $name.png] $view]
    }
    # Area, delay and power beside the kit's own latch and flip-flop, read
    # from the Liberty files (not a check: the figures are gated by 7.5,
    # 7.6 and the tests of the characterizer).
    step "datasheet" {
        set md [file join $eslice::root build dice_latch datasheet.md]
        eslice::run [file join $eslice::root build dice_latch datasheet.log] -stdout $md \
            [eslice::tool python3] [file join $eslice::root scripts datasheet.py] \
            [file join $eslice::root build] [eslice::kitfile libs.ref sg13g2_stdcell lib]
        puts [string trimright [eslice::slurp $md]]
    }
    puts "== summary"
    foreach c {dice_latch reg1x2 block} {
        set rpt [file join $eslice::root build $c check.rpt]
        if {[file exists $rpt]} {puts -nonewline [eslice::slurp $rpt]}
    }
    if {[llength $failed]} {
        puts "main: [llength $failed] step(s) failed: [join $failed {; }]"
        exit 1
    }
    puts "main: every check passed"
} err]} {
    puts "main: $err"
    puts $::errorInfo
    exit 1
}
exit 0
