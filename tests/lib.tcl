# Shared helpers for the tests: copies of the product that a planted fault
# (a patch under tests/cases/faults/) is applied to, and a Magic run of a
# script in such a copy.  The product itself never carries a fault switch.
namespace eval ::etest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable magicrc
}

proc ::etest::magicrc {} {
    return [eslice::kitfile libs.tech magic ihp-sg13g2.magicrc]
}

# A fresh copy of the product sources (not build/) in a new folder.
proc ::etest::copy {tag} {
    variable root
    set dst [file join $root build tests copies $tag]
    file delete -force $dst
    file mkdir $dst
    foreach item [glob -nocomplain -directory $root -tails *] {
        if {$item in {build .git}} continue
        file copy [file join $root $item] $dst
    }
    foreach hidden {.ci} {
        if {[file exists [file join $root $hidden]]} {file copy [file join $root $hidden] $dst}
    }
    return $dst
}

# Apply a patch (path relative to tests/cases/faults or absolute) to DIR.
# A patch that does not apply cleanly is an error, never a silent pass.
proc ::etest::patch {dir patchfile} {
    variable root
    if {[file pathtype $patchfile] ne "absolute"} {
        set patchfile [file join $root tests cases faults $patchfile]
    }
    if {![file readable $patchfile]} {error "etest::patch: no patch $patchfile"}
    set log [file join $dir patch.out]
    eslice::run $log -dir $dir patch -p1 --forward --batch -i $patchfile
    return $dir
}

# Run BODY (Tcl) in a new Magic process on the package of DIR.  Returns a
# dict: code (exit status), out (all output).  BODY runs inside catch; an
# error exits 1 after printing it.  In BODY, @DIR@ is the copy and @MAIN@
# the repository the tests run from.
proc ::etest::magic {dir body {tag run}} {
    set script [file join $dir ${tag}.tcl]
    variable root
    eslice::spit $script [string map [list @DIR@ $dir @MAIN@ $root] [string map [list @BODY@ $body] {
if {[catch {
    lappend auto_path [file join {@DIR@} tcl]
    package require eslice
    @BODY@
} err]} {
    puts "ESLICE-ERROR: $err"
    exit 1
}
exit 0
}]]
    set log [file join $dir ${tag}.out]
    set code [catch {exec magic -dnull -noconsole -rcfile [::etest::magicrc] $script >& $log} msg opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {set status [lindex $ec 2]} else {set status -1}
    }
    return [dict create code $status out [eslice::slurp $log]]
}

# The verdict of check ID in Magic output OUT: PASS, FAIL or "" when absent.
proc ::etest::verdict {out id} {
    foreach l [split $out \n] {
        if {[regexp "^[string map {. \\.} $id]\\s+\\S+\\s+\\S+\\s+(PASS|FAIL)" $l -> v]} {return $v}
    }
    return ""
}

# The default design, built once per test run in this process: the leaf
# dice_latch with every view, then the tile reg1x2 with every view.  Test
# files that check the real design call this first; it is a no-op after
# the first call.  A failure is an error in every test that needs it.
proc ::etest::build_design {} {
    variable built
    if {[info exists built]} {
        if {$built ne "ok"} {error "the default design did not build: $built"}
        return
    }
    if {[catch {
        eslice::leaf dice_latch -wn 0.30 -wp 0.45
        eslice::views dice_latch
        eslice::tile reg1x2 -words 1 -bits 2 -leaf dice_latch
        eslice::views reg1x2
    } err]} {
        set built $err
        error "the default design did not build: $err"
    }
    set built ok
}

# The OpenROAD block around reg1x2, built once per test run.
proc ::etest::build_block {} {
    variable block_built
    ::etest::build_design
    if {[info exists block_built]} {
        if {$block_built ne "ok"} {error "the block did not build: $block_built"}
        return
    }
    if {[catch {eslice::block::build reg1x2} err]} {
        set block_built $err
        error "the block did not build: $err"
    }
    set block_built ok
}
