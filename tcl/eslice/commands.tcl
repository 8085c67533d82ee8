# The public commands: leaf, tile, views, check (eslice specification,
# section 2).  Each slice file under slices/ defines
#   eslice::slice::NAME::defaults   -> dict of option defaults
#   eslice::slice::NAME::check OPTS -> raises an error on a bad value
#   eslice::slice::NAME::draw OPTS  -> draws the cell NAME in Magic
# and the writers under views/ and checks under checks/ register themselves.

# The description of a built cell, kept beside its outputs so that views
# and checks in a later Magic session know what was built.
proc eslice::describe {cell} {
    variable cells
    eslice::check_name describe $cell 1
    if {[info exists cells($cell)]} {return $cells($cell)}
    set f [file join $eslice::root build $cell cell.dict]
    if {![file exists $f]} {
        error "eslice: cell '$cell' has not been built (no $f); run eslice::leaf or eslice::tile first"
    }
    set cells($cell) [string trim [eslice::slurp $f]]
    return $cells($cell)
}

proc eslice::remember {cell desc} {
    variable cells
    set cells($cell) $desc
}

proc eslice::slices {} {
    set out {}
    foreach ns [namespace children ::eslice::slice] {
        lappend out [namespace tail $ns]
    }
    return [lsort $out]
}

proc eslice::leaf {name args} {
    if {$name ni [eslice::slices]} {
        error "eslice leaf: unknown leaf '$name'; known leaves: [join [eslice::slices] {, }]"
    }
    set ns ::eslice::slice::$name
    set opts [eslice::options "leaf $name" [${ns}::defaults] $args]
    ${ns}::check $opts
    eslice::kit
    eslice::forget_users $name
    set stage [eslice::staging $name]
    if {[catch {${ns}::draw $name $opts $stage} desc eopts]} {
        file delete -force $stage
        return -options $eopts $desc
    }
    dict set desc kind leaf
    dict set desc slice $name
    dict set desc options $opts
    eslice::spit [file join $stage cell.dict] $desc\n
    eslice::replace_build $name $stage
    eslice::remember $name $desc
    return $name
}

# Drop from Magic's memory every cell that uses CELL (a tile built in this
# session uses its leaf), so that CELL can be drawn anew: Magic keeps a
# cell that another cell uses.  Those cells were saved when built and
# are loaded again from build/ when needed.
proc eslice::forget_users {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} return
    set users [cellname list parents $cell]
    if {[llength $users] == 0} return
    load eslice_scratch -silent
    foreach p $users {
        if {$p eq "eslice_scratch"} continue
        eslice::forget_users $p
        if {[lsearch -exact [cellname list allcells] $p] >= 0} {cellname delete $p}
    }
    set left [cellname list parents $cell]
    if {[llength [lsearch -all -inline -not -exact $left eslice_scratch]]} {
        error "eslice: cell $cell is still used by [join $left {, }] in Magic's memory"
    }
}

# Publish the staged outputs of a new build of CELL in place of every
# output of its earlier build: its derived views (ext, CDL, LEF, Liberty,
# Verilog), their stamps and its check results were made from the earlier
# layout and are removed with it.
proc eslice::replace_build {cell stage} {
    set dir [file join $eslice::root build $cell]
    file delete -force $dir
    eslice::publish $stage $dir
}

# ---------------------------------------------------------------------------
# Names and numbers given to the public commands
# ---------------------------------------------------------------------------

# A cell name names a Magic cell and the folder build/NAME: the name of a
# cell to build is an identifier.  A cell that is only read (described,
# given views, checked) may lie in a folder under build/: names of
# letters, digits, _ and - (a letter or _ first) joined by /; never "..",
# an absolute path or a space.
proc eslice::check_name {what name {nested 0}} {
    set id {[A-Za-z_][A-Za-z0-9_]*}
    set part {[A-Za-z_][A-Za-z0-9_-]*}
    if {$nested && [regexp [string cat ^ $part (/ $part )* {$}] $name]} return
    if {![regexp [string cat ^ $id {$}] $name]} {
        set also [expr {$nested ? "; or such names, - allowed, joined by /" : ""}]
        error "eslice $what: name '$name' is not an identifier (a letter or _, then letters, digits or _$also)"
    }
}

# ---------------------------------------------------------------------------
# Stamps: what each view was made from
# ---------------------------------------------------------------------------

# The files each view is made from, per kind of cell, relative to the
# repository; CELL is the cell and LEAF the leaf of a tile (whose layout
# holds the leaf's, and whose CDL is made by its build from the leaf's CDL
# view).  A view's stamp, build/CELL/VIEW.stamp, written when the view is
# published, holds the md5 of each of them and the names of the view's
# files; a check or view that reads a view gets it through eslice::fresh,
# which refuses it when any of those sources changed or is gone.
namespace eval eslice {
    variable view_sources {
        leaf {
            ext     {build/CELL/CELL.mag build/CELL/CELL.gds build/CELL/cell.dict}
            lef     {build/CELL/CELL.mag build/CELL/CELL.gds build/CELL/cell.dict}
            cdl     {schematics/CELL.sch build/CELL/cell.dict}
            liberty {build/CELL/ext/CELL.spice build/CELL/cell.dict char/cells/CELL.json}
            verilog {build/CELL/CELL_typ_1p20V_25C.lib char/cells/CELL.json}
        }
        tile {
            ext     {build/CELL/CELL.mag build/CELL/CELL.gds build/CELL/cell.dict build/LEAF/LEAF.mag}
            lef     {build/CELL/CELL.mag build/CELL/CELL.gds build/CELL/cell.dict build/LEAF/LEAF.mag}
            cdl     {build/CELL/cell.dict build/LEAF/LEAF.cdl build/LEAF/LEAF.spice}
            liberty {build/CELL/ext/CELL.spice build/CELL/cell.dict char/cells/CELL.json}
            verilog {build/CELL/CELL_typ_1p20V_25C.lib char/cells/CELL.json}
        }
    }
}

# True when the VIEW of a cell of KIND is stamped.
proc eslice::stamped {kind view} {
    variable view_sources
    return [dict exists $view_sources $kind $view]
}

# The md5 of each of FILES (absolute paths that exist), as a list.
proc eslice::md5 {files} {
    if {[llength $files] == 0} {return {}}
    set out [exec {*}[eslice::bounded [list md5sum -- {*}$files]]]
    set sums {}
    foreach l [split $out \n] {lappend sums [lindex $l 0]}
    if {[llength $sums] != [llength $files]} {error "eslice: md5sum gave [llength $sums] sums for [llength $files] files"}
    return $sums
}

# The sources of VIEW of CELL (relative paths), or an error when the view
# has no entry for the cell's kind.
proc eslice::view_sources {cell view} {
    variable view_sources
    set desc [eslice::describe $cell]
    set kind [dict get $desc kind]
    if {![eslice::stamped $kind $view]} {
        error "eslice: no sources are known for the $view view of a $kind"
    }
    set leaf [expr {[dict exists $desc leaf] ? [dict get $desc leaf] : ""}]
    return [lmap p [dict get $view_sources $kind $view] {string map [list CELL $cell LEAF $leaf] $p}]
}

# Write build/CELL/VIEW.stamp for FILES (relative to build/CELL), made
# from the present sources.
proc eslice::stamp {cell view files} {
    set root $eslice::root
    set src [eslice::view_sources $cell $view]
    foreach p $src {
        if {![file isfile [file join $root $p]]} {
            error "eslice: the $view view of $cell was made without its source $p"
        }
    }
    set sums [eslice::md5 [lmap p $src {file join $root $p}]]
    set from {}
    foreach p $src m $sums {lappend from $p $m}
    eslice::spit [file join $root build $cell $view.stamp] \
        [list view $view cell $cell files $files from $from]\n
}

# The view VIEW of CELL, refused unless it was made from the present
# sources: returns the absolute path of its file FILE (relative to
# build/CELL), or of all its files when FILE is empty.  The error names
# the view and the reason (none, stale, a file missing).
proc eslice::fresh {cell view {file {}}} {
    set root $eslice::root
    set dir [file join $root build $cell]
    set sf [file join $dir $view.stamp]
    if {![file isfile $sf]} {
        error "no $view view of $cell (no stamp build/$cell/$view.stamp): run eslice::views $cell"
    }
    set st [string trim [eslice::slurp $sf]]
    if {[catch {dict get $st from} from] || [catch {dict get $st files} files] || [llength $from] % 2} {
        error "the $view view of $cell has a garbled stamp build/$cell/$view.stamp"
    }
    set paths {}
    set want {}
    foreach {p m} $from {
        if {![file isfile [file join $root $p]]} {
            error "the $view view of $cell is stale: its source $p is gone; run eslice::views $cell"
        }
        lappend paths [file join $root $p]
        lappend want $m
    }
    foreach p [dict keys $from] m $want s [eslice::md5 $paths] {
        if {$m ne $s} {
            error "the $view view of $cell is stale: $p changed since the view was made; run eslice::views $cell"
        }
    }
    if {$file ne "" && $file ni $files} {
        error "the $view view of $cell has no file $file"
    }
    set out {}
    foreach f [expr {$file eq "" ? $files : [list $file]}] {
        if {![file isfile [file join $dir $f]]} {
            error "the $view view of $cell lacks its file build/$cell/$f; run eslice::views $cell"
        }
        lappend out [file join $dir $f]
    }
    return [expr {$file eq "" ? $out : [lindex $out 0]}]
}

# Every view writer registered for a kind, in registration order.  Each
# writes into a staging folder that is published (renamed into build/CELL)
# when that writer has finished, so a later view can read an earlier one
# (Liberty reads the extraction) and a failing writer leaves the earlier
# files of its view untouched.
#   -only VIEWS     the views to write (all when empty)
#   -proofs MODE    how the Liberty view proves its setup, hold and pulse
#                   width figures finished (eslice specification, section 9):
#                   "run" simulates the proving probes and writes their
#                   record beside the Liberty (the default); "recorded"
#                   reads the committed record (views/proofs) instead and
#                   fails unless it holds exactly the probes of the figures
#                   found (docs/characterization.md, section 6)
proc eslice::views {name args} {
    variable viewlist
    eslice::check_name views $name 1
    set o [eslice::options "views $name" {only {} proofs run} $args]
    set only [dict get $o only]
    set proofs [dict get $o proofs]
    if {$proofs ni {run recorded}} {
        error "eslice views $name: option -proofs value '$proofs' is not run or recorded"
    }
    set ::eslice::views::proofs $proofs
    set desc [eslice::describe $name]
    set kind [dict get $desc kind]
    if {![info exists viewlist($kind)]} {
        error "eslice views: no view writers for a $kind"
    }
    set written {}
    set known {}
    foreach w $viewlist($kind) {
        lassign $w view procname
        lappend known $view
        if {$only ne "" && $view ni $only} continue
        set stage [eslice::staging $name]
        if {[catch {$procname $name $desc $stage} files opts]} {
            file delete -force $stage
            return -options $opts $files
        }
        lappend written {*}$files
        # The stamp of the earlier files of this view goes first: a view
        # half replaced is never taken as fresh.
        file delete [file join [eslice::builddir $name] $view.stamp]
        eslice::publish $stage [eslice::builddir $name]
        if {[eslice::stamped $kind $view]} {
            eslice::stamp $name $view $files
        }
    }
    foreach v $only {
        if {$v ni $known} {error "eslice views: no view '$v' for a $kind; known: [join $known {, }]"}
    }
    return $written
}

# True when R is one verdict: a dict of id, name, cell, verdict (PASS or
# FAIL) and figure, as eslice::result makes it.
proc eslice::is_verdict {r} {
    if {[catch {dict size $r} n] || $n != 5} {return 0}
    if {[lsort [dict keys $r]] ne {cell figure id name verdict}} {return 0}
    return [expr {[dict get $r verdict] in {PASS FAIL}}]
}

# The verdicts that check ID (NAME) returned for CELL, as a list: one
# verdict or a list of them.  No verdict, or one that is not a verdict of
# this check, is a FAIL naming the check: a check passes only by saying so.
proc eslice::verdicts {id cname cell rs} {
    set bad [list apply {{id cname cell r} {
        eslice::result $id $cname $cell 0 \
            "cannot run: check $id $cname returned a malformed verdict: [string range [regsub -all {\s+} $r { }] 0 79]"
    }}]
    if {[catch {llength $rs} n]} {return [list [{*}$bad $id $cname $cell $rs]]}
    if {$n == 0} {
        return [list [eslice::result $id $cname $cell 0 "cannot run: check $id $cname returned no verdict line"]]
    }
    # One verdict, or what is shaped like one (a dict naming an id or a
    # verdict), else a list of them.
    if {$n % 2 == 0 && ![catch {dict keys $rs} keys] && ("id" in $keys || "verdict" in $keys)} {
        set rs [list $rs]
    }
    set out {}
    foreach r $rs {
        if {![eslice::is_verdict $r]} {
            lappend out [{*}$bad $id $cname $cell $r]
        } elseif {[dict get $r id] ne $id} {
            lappend out [eslice::result $id $cname $cell 0 \
                "cannot run: check $id $cname returned a verdict of check [dict get $r id]"]
        } else {
            lappend out $r
        }
    }
    return $out
}

proc eslice::register_view {kinds view procname} {
    variable viewlist
    foreach k $kinds {lappend viewlist($k) [list $view $procname]}
}

# Run every check of the cell's kind; print and return one line each; an
# error when any fails or cannot run.
proc eslice::check {name args} {
    variable checklist
    eslice::check_name check $name 1
    set only [dict get [eslice::options "check $name" {only {}} $args] only]
    set desc [eslice::describe $name]
    set kind [dict get $desc kind]
    if {![info exists checklist($kind)]} {
        error "eslice check: no checks for a $kind"
    }
    set results {}
    # In the order of the specification's numbering (7.1, 7.2, ... 7.10).
    foreach c [lsort -dictionary -index 0 $checklist($kind)] {
        lassign $c id cname procname
        if {$only ne "" && $id ni $only && $cname ni $only} continue
        if {[catch {$procname $name $desc} rs]} {
            set rs [list [eslice::result $id $cname $name 0 "cannot run: [lindex [split $rs \n] 0]"]]
        } else {
            set rs [eslice::verdicts $id $cname $name $rs]
        }
        foreach r $rs {
            puts [eslice::line $r]
            flush stdout
            lappend results $r
        }
    }
    if {$only ne "" && [llength $results] == 0} {
        error "eslice check: no check of a $kind matches '$only'"
    }
    set lines [join [lmap r $results {eslice::line $r}] \n]
    eslice::spit [file join [eslice::builddir $name] check.rpt] $lines\n
    set failed [lmap r $results {expr {[dict get $r verdict] eq "PASS" ? [continue] : [dict get $r id]}}]
    if {[llength $failed]} {
        error "eslice check $name: [llength $failed] check(s) failed: [join $failed {, }]"
    }
    return $lines
}
