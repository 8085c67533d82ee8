# Check 7.8 (specify): the specify delays of the cell's Verilog model, the
# built one (build/<cell>/<cell>.v) and the committed one
# (views/verilog/<cell>.v), equal the Liberty values they come from
# (eslice specification, section 7).
#
# The model names its source in a line
#   // eslice-specify: corner typ library LIB slew S load L
# (the Liberty file LIB.lib beside it: build/<cell>/ for the built model,
# views/lib/ for the committed one) and in each module with a specify
# block a line "// eslice-pins: D=<pin> E=<pin> Q=<pin>" naming the
# Liberty pins of its ports.  Each module must hold exactly these
# statements, each compared with the Liberty (read by eslice::lib, not by
# the code that wrote the model):
#   (D => Q) = (r, f);               Q's D arc, cell_rise and cell_fall at (S, L)
#   (posedge E => (Q : D)) = (r, f); Q's E arc (rising_edge), same point
#   $setuphold(negedge E, posedge D, s, h, notifier);
#                                    setup_falling and hold_falling
#                                    rise_constraint at (S, S)
#   $setuphold(negedge E, negedge D, s, h, notifier);   fall_constraint
#   $width(posedge E, w, 0, notifier); E's min_pulse_width at S
# and every bit of the cell must have its module.  Equal means equal as
# numbers (both are written with six significant digits).  A missing
# file, line, module, statement, table or table point, or any other
# statement in a specify block fails; so do a Liberty cell with no output
# pin, an output without its specify block, a specify block for a pin
# that is not an output, and two blocks for one output: a model with
# nothing to compare never passes.
namespace eval eslice::checks {}

proc eslice::checks::specify_timing {pin related ttype} {
    set found {}
    foreach it [dict get $pin items] {
        if {[lindex $it 0] ne "group"} continue
        set g [lindex $it 1]
        if {[dict get $g type] ne "timing"} continue
        set rp ""; set tt ""
        foreach a [dict get $g items] {
            if {[lindex $a 0] ne "attr"} continue
            if {[lindex $a 1] eq "related_pin"} {set rp [lindex $a 2]}
            if {[lindex $a 1] eq "timing_type"} {set tt [lindex $a 2]}
        }
        if {$rp eq $related && $tt eq $ttype} {lappend found $g}
    }
    if {[llength $found] != 1} {
        error "[llength $found] timing groups $ttype from $related"
    }
    return [lindex $found 0]
}

# The value of table NAME of timing group TG at index values x1 (x2).
proc eslice::checks::specify_point {tg name x1 {x2 ""}} {
    set tabs {}
    foreach it [dict get $tg items] {
        if {[lindex $it 0] eq "group" && [dict get [lindex $it 1] type] eq $name} {
            lappend tabs [lindex $it 1]
        }
    }
    if {[llength $tabs] != 1} {error "[llength $tabs] tables $name"}
    set idx1 {}; set idx2 {}; set vals {}
    foreach it [dict get [lindex $tabs 0] items] {
        if {[lindex $it 0] ne "complex"} continue
        set rows [eslice::lib::rows [lindex $it 2]]
        switch -- [lindex $it 1] {
            index_1 {set idx1 [lindex $rows 0]}
            index_2 {set idx2 [lindex $rows 0]}
            values {set vals $rows}
        }
    }
    set r [lsearch -exact -real $idx1 $x1]
    if {$r < 0} {error "$name has no index_1 point $x1"}
    if {$x2 eq ""} {
        if {$idx2 ne ""} {error "$name is two-dimensional"}
        set v [lindex $vals 0 $r]
    } else {
        set c [lsearch -exact -real $idx2 $x2]
        if {$c < 0} {error "$name has no index_2 point $x2"}
        set v [lindex $vals $r $c]
    }
    if {![string is double -strict $v]} {error "$name has no value at $x1 $x2"}
    return $v
}

# Pins of the cell group (also those inside bus groups): name -> group.
proc eslice::checks::specify_pins {lib cellname} {
    set cell ""
    foreach it [dict get $lib items] {
        if {[lindex $it 0] eq "group" && [dict get [lindex $it 1] type] eq "cell"
            && [dict get [lindex $it 1] args] eq [list $cellname]} {
            set cell [lindex $it 1]
        }
    }
    if {$cell eq ""} {error "the library has no cell $cellname"}
    set pins [dict create]
    foreach it [dict get $cell items] {
        if {[lindex $it 0] ne "group"} continue
        set g [lindex $it 1]
        if {[dict get $g type] eq "pin"} {dict set pins [lindex [dict get $g args] 0] $g}
        if {[dict get $g type] eq "bus"} {
            foreach jt [dict get $g items] {
                if {[lindex $jt 0] eq "group" && [dict get [lindex $jt 1] type] eq "pin"} {
                    dict set pins [lindex [dict get [lindex $jt 1] args] 0] [lindex $jt 1]
                }
            }
        }
    }
    return $pins
}

# Expected statements of one bit module: a dict statement-key -> values.
proc eslice::checks::specify_expect {pins d e q s l} {
    foreach p [list $d $e $q] {
        if {![dict exists $pins $p]} {error "the Liberty cell has no pin $p"}
    }
    set dq [eslice::checks::specify_timing [dict get $pins $q] $d combinational]
    set eq [eslice::checks::specify_timing [dict get $pins $q] $e rising_edge]
    set su [eslice::checks::specify_timing [dict get $pins $d] $e setup_falling]
    set ho [eslice::checks::specify_timing [dict get $pins $d] $e hold_falling]
    set mpw [eslice::checks::specify_timing [dict get $pins $e] $e min_pulse_width]
    set p eslice::checks::specify_point
    return [dict create \
        path [list [$p $dq cell_rise $s $l] [$p $dq cell_fall $s $l]] \
        epath [list [$p $eq cell_rise $s $l] [$p $eq cell_fall $s $l]] \
        setuphold_pos [list [$p $su rise_constraint $s $s] [$p $ho rise_constraint $s $s]] \
        setuphold_neg [list [$p $su fall_constraint $s $s] [$p $ho fall_constraint $s $s]] \
        width [list [$p $mpw rise_constraint $s]]]
}

# Parse the specify block of one module body: statement-key -> values.
proc eslice::checks::specify_parse {body} {
    if {![regexp {\mspecify\M(.*?)\mendspecify\M} $body -> spec]} {
        error "no specify block"
    }
    set num {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set got [dict create]
    foreach st [split $spec ";"] {
        set st [string trim [regsub -all {//[^\n]*} $st ""]]
        if {$st eq ""} continue
        set st [regsub -all {\s+} $st " "]
        if {[regexp "^\\(D => Q\\) = \\($num, $num\\)\$" $st -> a b]} {
            set key path; set v [list $a $b]
        } elseif {[regexp "^\\(posedge E => \\(Q : D\\)\\) = \\($num, $num\\)\$" $st -> a b]} {
            set key epath; set v [list $a $b]
        } elseif {[regexp "^\\\$setuphold\\(negedge E, (posedge|negedge) D, $num, $num, notifier\\)\$" \
                       $st -> edge a b]} {
            set key [expr {$edge eq "posedge" ? "setuphold_pos" : "setuphold_neg"}]
            set v [list $a $b]
        } elseif {[regexp "^\\\$width\\(posedge E, $num, 0, notifier\\)\$" $st -> a]} {
            set key width; set v [list $a]
        } else {
            error "unexpected statement in a specify block: $st"
        }
        if {[dict exists $got $key]} {error "statement $key appears twice"}
        dict set got $key $v
    }
    return $got
}

# Compare one Verilog model with the Liberty file in libdir that it names.
# Returns {pass figure}.
proc eslice::checks::specify_pair {cell vfile libdir} {
    if {![file exists $vfile]} {return [list 0 "missing [eslice::checks::relpath $vfile]"]}
    set text [eslice::slurp $vfile]
    if {![regexp -line {^// eslice-specify: corner (\S+) library (\S+) slew (\S+) load (\S+)\s*$} \
              $text -> corner libname s l]} {
        return [list 0 "[eslice::checks::relpath $vfile] has no eslice-specify line"]
    }
    set libfile [file join $libdir $libname.lib]
    if {[catch {
        set lib [eslice::lib::read $libfile]
        if {[dict get $lib args] ne [list $libname]} {
            error "[eslice::checks::relpath $libfile] is library [dict get $lib args], not $libname"
        }
        set pins [eslice::checks::specify_pins $lib $cell]
    } msg]} {return [list 0 $msg]}
    # the cell's bits: every output pin of the Liberty cell; a cell without
    # one has no delay to compare, which is a failure, not a pass
    set qpins {}
    dict for {name g} $pins {
        foreach it [dict get $g items] {
            if {[lindex $it 0] eq "attr" && [lindex $it 1] eq "direction" && [lindex $it 2] eq "output"} {
                lappend qpins $name
            }
        }
    }
    if {[llength $qpins] == 0} {
        return [list 0 "the Liberty cell $cell has no output pin (direction : output)"]
    }
    set covered {}
    set n 0
    set mods [regexp -all -inline {\mmodule\M.*?\mendmodule\M} $text]
    foreach m $mods {
        if {![regexp {\mspecify\M} $m]} continue
        if {![regexp {// eslice-pins: D=(\S+) E=(\S+) Q=(\S+)} $m -> d e q]} {
            return [list 0 "a module with a specify block has no eslice-pins line"]
        }
        if {$q ni $qpins} {
            return [list 0 "$q: a specify block for a pin that is not an output of the Liberty cell"]
        }
        if {$q in $covered} {return [list 0 "$q: two specify blocks"]}
        if {[catch {
            set want [eslice::checks::specify_expect $pins $d $e $q $s $l]
            set got [eslice::checks::specify_parse $m]
        } msg]} {return [list 0 "$q: $msg"]}
        foreach k [dict keys $want] {
            if {![dict exists $got $k]} {return [list 0 "$q: no $k statement"]}
            foreach a [dict get $got $k] b [dict get $want $k] {
                if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
                    return [list 0 "$q $k: specify $a, Liberty $b"]
                }
                incr n
            }
        }
        if {[dict size $got] != [dict size $want]} {return [list 0 "$q: extra statements"]}
        lappend covered $q
    }
    foreach q $qpins {
        if {$q ni $covered} {return [list 0 "no specify block for output $q"]}
    }
    # every output has its block, each holding every statement: n is never
    # 0 here; kept as a guard so that nothing compared is never a pass
    if {$n == 0} {return [list 0 "no specify delay compared"]}
    return [list 1 "$n delays equal their Liberty values"]
}

proc eslice::checks::specify {cell desc} {
    eslice::fresh $cell verilog
    eslice::fresh $cell liberty
    set root $eslice::root
    set figs {}
    set ok 1
    foreach {what vfile libdir} [list \
            built [file join $root build $cell $cell.v] [file join $root build $cell] \
            committed [file join $root views verilog $cell.v] [file join $root views lib]] {
        lassign [eslice::checks::specify_pair $cell $vfile $libdir] pass fig
        if {!$pass} {set ok 0}
        lappend figs "$what: $fig"
    }
    return [eslice::result 7.8 specify $cell $ok [join $figs "; "]]
}

eslice::register_check {leaf tile} 7.8 specify eslice::checks::specify
