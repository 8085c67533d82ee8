# Check 7.5 (libregen): every figure of the committed Liberty files
# (views/lib/<cell>_<corner>.lib) against the regenerated ones
# (build/<cell>/<cell>_<corner>.lib), at every corner: within 1 % or
# 0.5 ps, whichever is larger (eslice specification, section 7).
#
# Both files are read by the Liberty reader below (eslice::lib, its own
# code, not the characterizer's) into flat entries, one per figure:
# every simple attribute, every complex attribute and every number of
# every table, each named by its path of groups.  The two files must have
# the same entries (same structure; a missing or extra group, table or
# entry fails), equal words, and numbers within the limit:
#   limit = max(1 % of the committed value, floor)
# where floor is 0.5 ps (0.0005 ns) for the numbers of timing tables
# (cell_rise, cell_fall, rise_transition, fall_transition,
# rise_constraint, fall_constraint values) and 0 for every other number
# (capacitance, leakage, area, indices), which are not times.  The figure
# is the largest deviation as a fraction of its limit, with its value and
# where it is.  A missing file, an unreadable file or a file that does not
# parse fails; so do a table row (index_1, index_2, index_3, values) or a
# numeric attribute (capacitance, leakage, area, limits, nominal
# conditions) that is not a finite number, even when both files hold the
# same text, a file without the cell or without any timing table of it,
# and a comparison of no figures at all.
namespace eval eslice::lib {}
namespace eval eslice::checks {}

# Tokens of a Liberty text.  Comments are removed first; an unterminated
# comment or string is an error.
proc eslice::lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {error "unterminated comment"}
    set toks {}
    foreach t [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"\\]+|\\|\S} $text] {
        if {$t eq "\\"} continue
        if {[string index $t 0] eq "\"" && ([string length $t] < 2 || [string index $t end] ne "\"")} {
            error "unterminated string"
        }
        lappend toks $t
    }
    return $toks
}

proc eslice::lib::unquote {t} {
    if {[string length $t] >= 2 && [string index $t 0] eq "\"" && [string index $t end] eq "\""} {
        return [string range $t 1 end-1]
    }
    return $t
}

# Parse a Liberty text into a tree of groups: dict type, args, items,
# where items is a list of {attr NAME VALUE}, {complex NAME ARGS} or
# {group TREE} in file order.
proc eslice::lib::parse {text} {
    set toks [eslice::lib::tokens $text]
    set i 0
    set top [eslice::lib::statement $toks i]
    if {$i != [llength $toks]} {error "text after the library group: [lindex $toks $i]"}
    if {[lindex $top 0] ne "group" || [dict get [lindex $top 1] type] ne "library"} {
        error "no library group"
    }
    return [lindex $top 1]
}

proc eslice::lib::next {toks ivar} {
    upvar 1 $ivar i
    if {$i >= [llength $toks]} {error "the Liberty text ends early"}
    set t [lindex $toks $i]
    incr i
    return $t
}

proc eslice::lib::name_ok {t} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_.\[\]]*$} $t]
}

proc eslice::lib::statement {toks ivar} {
    upvar 1 $ivar i
    set name [eslice::lib::next $toks i]
    if {![eslice::lib::name_ok $name]} {error "expected a name, found '$name'"}
    set t [eslice::lib::next $toks i]
    if {$t eq ":"} {
        set val {}
        while {[set t [eslice::lib::next $toks i]] ne ";"} {
            if {$t in {"{" "}" "(" ")" ":"}} {error "unexpected '$t' in attribute $name"}
            lappend val [eslice::lib::unquote $t]
        }
        if {[llength $val] == 0} {error "attribute $name has no value"}
        return [list attr $name [join $val " "]]
    }
    if {$t ne "("} {error "expected ':' or '(' after $name, found '$t'"}
    set args {}
    set expect_arg 1
    while {[set t [eslice::lib::next $toks i]] ne ")"} {
        if {$t eq ","} {
            if {$expect_arg} {error "empty argument in $name"}
            set expect_arg 1
            continue
        }
        if {$t in {"{" "}" "(" ";" ":"}} {error "unexpected '$t' in the arguments of $name"}
        if {!$expect_arg} {error "missing ',' in the arguments of $name"}
        lappend args [eslice::lib::unquote $t]
        set expect_arg 0
    }
    if {$expect_arg && [llength $args]} {error "trailing ',' in $name"}
    set t [eslice::lib::next $toks i]
    if {$t eq ";"} {return [list complex $name $args]}
    if {$t ne "\{"} {error "expected ';' or '\{' after $name (...), found '$t'"}
    set items {}
    while {[lindex $toks $i] ne "\}"} {
        if {$i >= [llength $toks]} {error "group $name ([join $args ,]) is not closed"}
        lappend items [eslice::lib::statement $toks i]
    }
    incr i
    return [list group [dict create type $name args $args items $items]]
}

proc eslice::lib::read {f} {
    if {![file exists $f]} {error "missing [eslice::checks::relpath $f]"}
    if {[catch {eslice::lib::parse [eslice::slurp $f]} tree]} {
        error "cannot parse [eslice::checks::relpath $f]: $tree"
    }
    return $tree
}

# The label of a group among its siblings: type(args), or for a group
# without arguments the words that tell such groups apart.
proc eslice::lib::label {g} {
    set args [dict get $g args]
    if {[llength $args]} {return "[dict get $g type]([join $args ,])"}
    set keys {}
    foreach it [dict get $g items] {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] in {related_pin timing_type when}} {
            lappend keys [lindex $it 2]
        }
    }
    return "[dict get $g type]([join $keys ,])"
}

# Is X a finite number (not NaN, not an infinity)?
proc eslice::lib::number {x} {
    return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}]
}

# Numbers of a complex attribute's arguments ("a, b", "c, d" -> rows);
# "" when any of them is not a finite number.
proc eslice::lib::rows {args_} {
    set rows {}
    foreach a $args_ {
        set r {}
        foreach x [split $a ,] {
            set x [string trim $x]
            if {![eslice::lib::number $x]} {return ""}
            lappend r $x
        }
        lappend rows $r
    }
    return $rows
}

# Complex attributes that hold a table's numbers, and simple attributes
# that hold a figure: each must be a finite number.
namespace eval eslice::lib {
    variable table_rows {index_1 index_2 index_3 values}
    variable numeric_attrs {^(area|capacitance|\w+_capacitance|max_transition|min_transition|max_fanout|value|cell_leakage_power|default_(cell_leakage_power|fanout_load|inout_pin_cap|input_pin_cap|output_pin_cap|leakage_power_density|max_fanout|max_transition)|nom_(voltage|temperature|process)|process|temperature|voltage|slew_derate_from_library|\w+_threshold_pct_(rise|fall)|bit_(from|to|width))$}
}

# Flat entries of a tree: a dict path -> {kind value floor}, kind word or
# num; floor is the absolute part of the limit (ns) for timing tables.
proc eslice::lib::flatten {g {prefix ""} {floor 0}} {
    set out [dict create]
    set path "$prefix/[eslice::lib::label $g]"
    if {[dict get $g type] in {cell_rise cell_fall rise_transition fall_transition
                                 rise_constraint fall_constraint}} {
        set floor 0.0005
    }
    set seen [dict create]
    foreach it [dict get $g items] {
        lassign $it kind name value
        switch -- $kind {
            attr {
                set key "$path/$name"
                if {[dict exists $out $key]} {error "attribute $key appears twice"}
                if {[eslice::lib::number $value]} {
                    dict set out $key [list num $value 0]
                } elseif {[regexp $eslice::lib::numeric_attrs $name]} {
                    error "$key: '$value' is not a number"
                } else {
                    dict set out $key [list word $value 0]
                }
            }
            complex {
                set base "$path/$name"
                if {[dict exists $seen $base]} {
                    dict incr seen $base
                    append base "#[dict get $seen $base]"
                } else {
                    dict set seen $base 1
                }
                set rows [eslice::lib::rows $value]
                if {$rows eq "" && $name in $eslice::lib::table_rows} {
                    error "$base: table row '[join $value {", "}]' is not a list of numbers"
                }
                if {$rows eq ""} {
                    dict set out $base [list word [join $value ,] 0]
                    continue
                }
                dict set out "$base/shape" [list word [lmap r $rows {llength $r}] 0]
                set fl [expr {$name eq "values" ? $floor : 0}]
                set r 0
                foreach row $rows {
                    incr r
                    set c 0
                    foreach x $row {
                        incr c
                        dict set out "$base\[$r,$c\]" [list num $x $fl]
                    }
                }
            }
            group {
                set sub [eslice::lib::label $name]
                set lab "$path/$sub"
                if {[dict exists $seen $lab]} {
                    dict incr seen $lab
                    set n [dict get $seen $lab]
                } else {
                    dict set seen $lab 1
                    set n 1
                }
                set d [eslice::lib::flatten $name $prefix/[eslice::lib::label $g] $floor]
                if {$n > 1} {
                    # a second group with the same label: number it
                    set d2 [dict create]
                    dict for {k v} $d {
                        dict set d2 [string map [list $lab $lab#$n] $k] $v
                    }
                    set d $d2
                }
                dict for {k v} $d {
                    if {[dict exists $out $k]} {error "entry $k appears twice"}
                    dict set out $k $v
                }
            }
        }
    }
    return $out
}

# The limit of one number: 1 % of the committed value or the floor,
# whichever is larger (eslice specification, section 7).
proc eslice::checks::regen_limit {ref floor} {
    return [expr {max(0.01 * abs($ref), $floor)}]
}

# The largest deviation among entries {where committed regenerated floor}:
# returns {ratio where committed regenerated limit}, ratio being the
# deviation over its limit (a zero limit makes any deviation infinite).
# An empty list is an error.
proc eslice::checks::largest_deviation {entries} {
    if {[llength $entries] == 0} {error "no figures to compare"}
    set best {}
    foreach e $entries {
        lassign $e where ref new floor
        set lim [eslice::checks::regen_limit $ref $floor]
        set dev [expr {abs($new - $ref)}]
        if {$lim > 0} {
            set ratio [expr {$dev / $lim}]
        } elseif {$dev == 0} {
            set ratio 0.0
        } else {
            set ratio Inf
        }
        if {$best eq "" || $ratio > [lindex $best 0]} {
            set best [list $ratio $where $ref $new $lim]
        }
    }
    return $best
}

# Does the flat entry list E hold cell CELL with at least one number of a
# timing table?  Returns "" when it does, else the reason.
proc eslice::checks::libregen_has_cell {e cell} {
    set incell 0
    foreach k [dict keys $e] {
        if {![regexp {^/library\([^/]*\)/cell\(([^/]*)\)/(.*)$} $k -> c rest] || $c ne $cell} continue
        set incell 1
        if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint)\([^/]*\)/values(#\d+)?\[} $rest]} {
            return ""
        }
    }
    return [expr {$incell ? "no timing table of cell $cell" : "no cell $cell"}]
}

# Compare one committed file with one regenerated file of CELL.  Returns
# {pass figure}.
proc eslice::checks::libregen_pair {cell committed regenerated} {
    if {[catch {
        set a [eslice::lib::flatten [eslice::lib::read $committed]]
        set b [eslice::lib::flatten [eslice::lib::read $regenerated]]
    } msg]} {
        return [list 0 $msg]
    }
    foreach {what e} [list committed $a regenerated $b] {
        set why [eslice::checks::libregen_has_cell $e $cell]
        if {$why ne ""} {return [list 0 "$what file: $why"]}
    }
    foreach k [dict keys $a] {
        if {![dict exists $b $k]} {return [list 0 "regenerated file lacks $k"]}
    }
    foreach k [dict keys $b] {
        if {![dict exists $a $k]} {return [list 0 "committed file lacks $k"]}
    }
    set nums {}
    dict for {k va} $a {
        lassign $va kind v floor
        lassign [dict get $b $k] kindb vb
        if {$kind ne $kindb} {return [list 0 "$k: '$v' against '$vb'"]}
        if {$kind eq "word"} {
            if {$v ne $vb} {return [list 0 "$k: '$v' committed, '$vb' regenerated"]}
            continue
        }
        lappend nums [list $k $v $vb $floor]
    }
    if {[llength $nums] == 0} {return [list 0 "no figures to compare"]}
    lassign [eslice::checks::largest_deviation $nums] ratio where ref new lim
    if {$ratio == 0} {
        return [list 1 "all [llength $nums] figures equal"]
    }
    set fig [format "%d figures, largest deviation %.3g of its limit (%s committed, %s regenerated, limit %.3g) at %s" \
                 [llength $nums] $ratio $ref $new $lim $where]
    return [list [expr {$ratio <= 1.0}] $fig]
}

# Verdict over corners of CELL: pairs is a list of {corner committed
# regenerated}; an empty list fails.
proc eslice::checks::libregen_files {cell pairs} {
    if {[llength $pairs] == 0} {return [list 0 "no Liberty files to compare"]}
    set ok 1
    set figs {}
    foreach p $pairs {
        lassign $p corner committed regenerated
        lassign [eslice::checks::libregen_pair $cell $committed $regenerated] pass fig
        if {!$pass} {set ok 0}
        lappend figs "$corner [expr {$pass ? "PASS" : "FAIL"}]: $fig"
    }
    return [list $ok [join $figs "; "]]
}

proc eslice::checks::libregen {cell desc} {
    eslice::fresh $cell liberty
    set pairs {}
    foreach {corner tag} {typ typ_1p20V_25C slow slow_1p08V_125C} {
        lappend pairs [list $corner \
                           [file join $eslice::root views lib ${cell}_$tag.lib] \
                           [file join $eslice::root build $cell ${cell}_$tag.lib]]
    }
    lassign [eslice::checks::libregen_files $cell $pairs] ok fig
    return [eslice::result 7.5 libregen $cell $ok $fig]
}

eslice::register_check {leaf tile} 7.5 libregen eslice::checks::libregen
