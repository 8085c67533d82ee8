# Check 7.4 (libread): OpenSTA (`sta`) reads every Liberty file of the
# cell, the built ones (build/<cell>/) and the committed ones
# (views/lib/), at every corner, without any warning or error (eslice
# specification, section 7).  Each file is read by its own sta run whose
# script ends by printing a marker with the number of cells named <cell>
# it found; a clean read is the marker line with 1 and no other output.
# A missing file, any other output line, a missing marker or a non-zero
# exit fails, and so does an empty list of files.
namespace eval eslice::checks {}

# The Liberty files a cell must have: built and committed, every corner.
proc eslice::checks::libfiles {cell} {
    set out {}
    foreach tag {typ_1p20V_25C slow_1p08V_125C} {
        lappend out [file join $eslice::root build $cell ${cell}_$tag.lib]
        lappend out [file join $eslice::root views lib ${cell}_$tag.lib]
    }
    return $out
}

# Read one Liberty file with sta.  Returns "" when clean, else the reason.
proc eslice::checks::libread_file {cell f workdir} {
    if {![file exists $f]} {return "missing [eslice::checks::relpath $f]"}
    file mkdir $workdir
    set n [llength [glob -nocomplain -directory $workdir *.tcl]]
    set script [file join $workdir read$n.tcl]
    set log [file join $workdir read$n.log]
    eslice::spit $script "read_liberty {$f}\nputs \"ESLICE-LIBREAD \[llength \[get_lib_cells -quiet */$cell\]\]\"\n"
    if {[catch {eslice::run $log [eslice::tool sta] -no_init -no_splash -exit $script} msg]} {
        set first [lindex [split [string trim [eslice::checks::slurp_or_empty $log]] \n] 0]
        return "[eslice::checks::relpath $f]: sta failed: [expr {$first ne "" ? $first : $msg}]"
    }
    set marker 0
    foreach l [split [eslice::slurp $log] \n] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {[regexp {^ESLICE-LIBREAD (\d+)$} $l -> found]} {
            if {$found != 1} {return "[eslice::checks::relpath $f]: sta found $found cells $cell"}
            incr marker
            continue
        }
        return "[eslice::checks::relpath $f]: $l"
    }
    if {$marker != 1} {return "[eslice::checks::relpath $f]: sta did not report cell $cell"}
    return ""
}

proc eslice::checks::slurp_or_empty {f} {
    if {[file readable $f]} {return [eslice::slurp $f]}
    return ""
}

# A path relative to the repository, for verdict lines.
proc eslice::checks::relpath {f} {
    set root [file normalize $eslice::root]
    set f [file normalize $f]
    if {[string first $root/ $f] == 0} {return [string range $f [string length $root/] end]}
    return $f
}

# Verdict over a list of files: pass when every one reads clean; an empty
# list (nothing read) fails.
proc eslice::checks::libread_files {cell files workdir} {
    if {[llength $files] == 0} {return [list 0 "no Liberty files to read"]}
    set bad {}
    foreach f $files {
        set why [eslice::checks::libread_file $cell $f $workdir]
        if {$why ne ""} {lappend bad $why}
    }
    if {[llength $bad]} {
        return [list 0 "[llength $bad] of [llength $files] files not clean; first: [lindex $bad 0]"]
    }
    return [list 1 "[llength $files] files read clean by sta"]
}

proc eslice::checks::libread {cell desc} {
    eslice::fresh $cell liberty
    set work [eslice::builddir $cell check libread]
    foreach f [glob -nocomplain -directory $work *] {file delete -force $f}
    lassign [eslice::checks::libread_files $cell [eslice::checks::libfiles $cell] $work] ok fig
    return [eslice::result 7.4 libread $cell $ok $fig]
}

eslice::register_check {leaf tile} 7.4 libread eslice::checks::libread
