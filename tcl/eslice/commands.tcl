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
    set stage [eslice::staging $name]
    set desc [${ns}::draw $name $opts $stage]
    dict set desc kind leaf
    dict set desc slice $name
    dict set desc options $opts
    eslice::spit [file join $stage cell.dict] $desc\n
    eslice::publish $stage [eslice::builddir $name]
    eslice::remember $name $desc
    return $name
}

# Every view writer registered for a kind, in registration order.  Each
# writes into a staging folder that is published (renamed into build/CELL)
# when that writer has finished, so a later view can read an earlier one
# (Liberty reads the extraction) and a failing writer leaves the earlier
# files of its view untouched.
proc eslice::views {name args} {
    variable viewlist
    set only [dict get [eslice::options "views $name" {only {}} $args] only]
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
        eslice::publish $stage [eslice::builddir $name]
    }
    foreach v $only {
        if {$v ni $known} {error "eslice views: no view '$v' for a $kind; known: [join $known {, }]"}
    }
    return $written
}

proc eslice::register_view {kinds view procname} {
    variable viewlist
    foreach k $kinds {lappend viewlist($k) [list $view $procname]}
}

# Run every check of the cell's kind; print and return one line each; an
# error when any fails or cannot run.
proc eslice::check {name args} {
    variable checklist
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
        } elseif {[dict exists $rs id]} {
            set rs [list $rs]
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
