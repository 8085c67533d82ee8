# Check 7.6, Liberty re-simulation (eslice specification, section 7): one
# arc per cell, re-simulated at typ and at slow by the hand-written bench
# bench/resim/<cell>.sp, which shares no code with the characterizer, and
# compared with the committed Liberty table (views/lib/<cell>_<corner>.lib)
# at one index point.  Limit: within 5 % or 2 ps of the table value,
# whichever is larger, at every corner.
#
# The Liberty is read by the small reader below (no code shared with the
# characterizer).  The input edge is made by a real driver stage in the
# bench, sized by the check so that its 20 % to 80 % slew at the pin
# equals the table's input-transition index.
#
# Fails closed: a missing or garbled Liberty, a Liberty of another corner,
# an arc whose timing group is not of the bench's timing_type (a swapped
# edge), an index point not in the table, a driver that cannot make the
# slew, a failed run, a missing or failed measure, or a cell that did not
# start or end in the intended state is a FAIL.  Work files:
# build/<cell>/check/resim/.
namespace eval eslice::checks {}
namespace eval eslice::checks::resim {
    # eslice specification, section 9: corner, its Liberty file suffix.
    variable corners {
        typ  {lib typ_1p20V_25C  model mos_tt vdd 1.20 temp 25}
        slow {lib slow_1p08V_125C model mos_ss vdd 1.08 temp 125}
    }
    # eslice specification, section 7 (check 7.6).
    variable tol_rel 0.05
    variable tol_abs_ns 0.002
    # The driver's 20-80 % slew must come within this fraction of the
    # index; the search for its width takes at most this many runs.
    variable slew_tol 0.005
    variable max_runs 8
    # Driver NMOS width range (um): the kit's least width up to 20 um.
    variable wmin 0.15
    variable wmax 20.0
}

# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------
# Not eslice::lib (check 7.5): this reader keeps the file offset of every
# table row (rows_at), which the planted-value cases of tests/34_resim.test
# edit in place, and it resolves table templates and units to ns and pF.
# The datasheet test uses it as the second reader beside char/libparse.py.

# Tokens of a Liberty text: {kind text start end}; kind is word, string or
# one of ( ) { } : ; ,.  Comments and line continuations are dropped.
proc eslice::checks::resim::lib_tokens {text} {
    set toks {}
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} {incr i; continue}
        if {$c eq "\\" && [regexp -start $i {\A\\[ \t]*\r?\n} $text m]} {
            incr i [string length $m]
            continue
        }
        if {$c eq "/" && [string index $text $i+1] eq "*"} {
            set e [string first "*/" $text [expr {$i + 2}]]
            if {$e < 0} {error "unterminated comment at offset $i"}
            set i [expr {$e + 2}]
            continue
        }
        if {$c eq "/" && [string index $text $i+1] eq "/"} {
            set e [string first \n $text $i]
            set i [expr {$e < 0 ? $n : $e}]
            continue
        }
        if {$c eq "\""} {
            set e [string first "\"" $text [expr {$i + 1}]]
            if {$e < 0} {error "unterminated string at offset $i"}
            lappend toks [list string [string range $text $i+1 $e-1] $i $e]
            set i [expr {$e + 1}]
            continue
        }
        if {$c in {( ) \{ \} : ; ,}} {
            lappend toks [list $c $c $i $i]
            incr i
            continue
        }
        if {![regexp -start $i {\A[^\s()\{\}:;,"]+} $text m]} {
            error "unexpected character '$c' at offset $i"
        }
        lappend toks [list word $m $i [expr {$i + [string length $m] - 1}]]
        incr i [string length $m]
    }
    return $toks
}

# Parse a Liberty text into nested statements.  A statement is one of
#   {attr NAME VALUE}                    simple attribute  name : value ;
#   {complex NAME ARGS}                  complex attribute name (args) ;
#   {group NAME ARGS BODY}               group             name (args) { ... }
# where ARGS is a list of {text start end} (offsets of the token in TEXT).
# Returns the list of top-level statements; anything else is an error.
proc eslice::checks::resim::lib_parse {text} {
    variable P_toks
    variable P_i
    set P_toks [lib_tokens $text]
    set P_i 0
    set stmts [lib_stmts 0]
    if {$P_i != [llength $P_toks]} {error "unexpected '[lindex $P_toks $P_i 1]'"}
    return $stmts
}

proc eslice::checks::resim::lib_peek {} {
    variable P_toks
    variable P_i
    return [lindex $P_toks $P_i]
}

proc eslice::checks::resim::lib_next {{want {}}} {
    variable P_toks
    variable P_i
    if {$P_i >= [llength $P_toks]} {error "unexpected end of file"}
    set t [lindex $P_toks $P_i]
    incr P_i
    if {$want ne "" && [lindex $t 0] ni $want} {
        error "expected [join $want { or }] at offset [lindex $t 2], found '[lindex $t 1]'"
    }
    return $t
}

proc eslice::checks::resim::lib_stmts {nested} {
    variable P_toks
    variable P_i
    set out {}
    while {$P_i < [llength $P_toks]} {
        set t [lib_peek]
        if {[lindex $t 0] eq "\}"} {
            if {!$nested} {error "unbalanced '\}' at offset [lindex $t 2]"}
            return $out
        }
        set name [lindex [lib_next word] 1]
        set t [lib_next {: (}]
        if {[lindex $t 0] eq ":"} {
            set val {}
            while {[lindex [lib_peek] 0] in {word string}} {
                lappend val [lindex [lib_next] 1]
            }
            if {[llength $val] == 0} {error "attribute $name has no value"}
            lib_next {;}
            lappend out [list attr $name [join $val { }]]
            continue
        }
        set args {}
        while {[lindex [lib_peek] 0] ne ")"} {
            set a [lib_next {word string}]
            lappend args [lrange $a 1 3]
            if {[lindex [lib_peek] 0] eq ","} {lib_next}
        }
        lib_next {)}
        set t [lib_peek]
        if {[lindex $t 0] eq "\{"} {
            lib_next
            set body [lib_stmts 1]
            lib_next "\}"
            lappend out [list group $name $args $body]
        } else {
            lib_next {;}
            lappend out [list complex $name $args]
        }
    }
    if {$nested} {error "unexpected end of file inside a group"}
    return $out
}

# Statements of KIND and NAME in BODY (and first argument ARG when given).
proc eslice::checks::resim::lib_find {body kind name {arg ""}} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] ne $kind || [lindex $s 1] ne $name} continue
        if {$arg ne "" && [lindex $s 2 0 0] ne $arg} continue
        lappend out $s
    }
    return $out
}

# Value of simple attribute NAME in BODY, or "" when absent.
proc eslice::checks::resim::lib_attr {body name} {
    set a [lib_find $body attr $name]
    if {[llength $a] > 1} {error "attribute $name given [llength $a] times"}
    return [lindex $a 0 2]
}

# Numbers of a Liberty list string "0.1, 0.2, 0.3"; each must be a
# finite number (not NaN, not an infinity).
proc eslice::checks::resim::lib_numbers {s} {
    set out {}
    foreach v [split $s ,] {
        set v [string trim $v]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "'$v' is not a number"
        }
        lappend out $v
    }
    return $out
}

# Factor from a unit string to ns or pF.
proc eslice::checks::resim::lib_unit {what s} {
    set s [string tolower [string trim $s]]
    switch -- $what {
        time {
            if {![regexp {^([0-9.]+)(ns|ps)$} $s -> k u]} {error "time_unit '$s' not understood"}
            return [expr {$k * ($u eq "ns" ? 1.0 : 0.001)}]
        }
        cap {
            if {![regexp {^([0-9.]+)\s*,?\s*(pf|ff)$} $s -> k u]} {
                error "capacitive_load_unit '$s' not understood"
            }
            return [expr {$k * ($u eq "pf" ? 1.0 : 0.001)}]
        }
    }
}

# Read the table TABLE of the timing group of PIN related to RELATED in
# cell CELL of a Liberty file; when TTYPE is given, that group's
# timing_type must be TTYPE.  Returns a dict: slew (index of input
# transition, ns), load (index of output capacitance, pF), values (rows
# by slew, ns), rows_at (offsets of each row string in the file),
# time_unit_ns (the file's time unit in ns), nom_voltage,
# nom_temperature.  Anything missing, doubled or garbled is an
# error naming the file.
proc eslice::checks::resim::liberty_table {file cell pin related table {ttype {}}} {
    if {![file readable $file]} {error "no Liberty $file"}
    set text [eslice::slurp $file]
    if {[catch {lib_parse $text} top]} {error "garbled Liberty [file tail $file]: $top"}
    if {[catch {liberty_lookup $top $cell $pin $related $table $ttype} r]} {
        error "Liberty [file tail $file]: $r"
    }
    return $r
}

proc eslice::checks::resim::liberty_lookup {top cell pin related table ttype} {
    set libs [lib_find $top group library]
    if {[llength $libs] != 1} {error "[llength $libs] library groups"}
    set lib [lindex $libs 0 3]
    set tu [lib_attr $lib time_unit]
    if {$tu eq ""} {error "no time_unit"}
    set tk [lib_unit time $tu]
    set cu [lib_find $lib complex capacitive_load_unit]
    if {[llength $cu] != 1} {error "no capacitive_load_unit"}
    set ck [lib_unit cap [join [lmap a [lindex $cu 0 2] {lindex $a 0}] ,]]
    foreach k {nom_voltage nom_temperature} {
        set $k [lib_attr $lib $k]
        if {![string is double -strict [set $k]]} {error "no $k"}
    }
    set cells [lib_find $lib group cell $cell]
    if {[llength $cells] != 1} {error "[llength $cells] cell groups named $cell"}
    set cbody [lindex $cells 0 3]
    # pin (Q) directly in the cell, or pin (Q[0]) inside a bus group
    set pins [lib_find $cbody group pin $pin]
    foreach b [lib_find $cbody group bus] {
        lappend pins {*}[lib_find [lindex $b 3] group pin $pin]
    }
    if {[llength $pins] != 1} {error "[llength $pins] pin groups named $pin in $cell"}
    set found {}
    foreach tg [lib_find [lindex $pins 0 3] group timing] {
        set body [lindex $tg 3]
        if {[lsearch -exact [lib_attr $body related_pin] $related] < 0} continue
        foreach t [lib_find $body group $table] {
            lappend found $t
            set gtype [lib_attr $body timing_type]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $table tables of $pin related to $related in $cell"
    }
    if {$ttype ne "" && $gtype ne $ttype} {
        error "the $table table of $pin related to $related in $cell has timing_type\
               '$gtype', not $ttype"
    }
    set tab [lindex $found 0]
    set tname [lindex $tab 2 0 0]
    set tbody [lindex $tab 3]
    set tpl {}
    if {$tname ne "" && $tname ne "scalar"} {
        set tpls [lib_find $lib group lu_table_template $tname]
        if {[llength $tpls] != 1} {error "no lu_table_template $tname"}
        set tpl [lindex $tpls 0 3]
    }
    set axes {}
    foreach k {1 2} {
        set var [lib_attr $tpl variable_$k]
        set ix [lib_find $tbody complex index_$k]
        if {[llength $ix] == 0} {set ix [lib_find $tpl complex index_$k]}
        if {[llength $ix] != 1 || [llength [lindex $ix 0 2]] != 1} {error "no index_$k for $table"}
        dict set axes $k [list $var [lib_numbers [lindex $ix 0 2 0 0]]]
    }
    if {[lindex [dict get $axes 1] 0] eq "input_net_transition" \
            && [lindex [dict get $axes 2] 0] eq "total_output_net_capacitance"} {
        set swap 0
    } elseif {[lindex [dict get $axes 2] 0] eq "input_net_transition" \
            && [lindex [dict get $axes 1] 0] eq "total_output_net_capacitance"} {
        set swap 1
    } else {
        error "template $tname does not index input_net_transition and total_output_net_capacitance"
    }
    set vals [lib_find $tbody complex values]
    if {[llength $vals] != 1} {error "[llength $vals] values attributes in $table"}
    set rows {}
    set rows_at {}
    foreach a [lindex $vals 0 2] {
        lappend rows [lib_numbers [lindex $a 0]]
        lappend rows_at [lrange $a 1 2]
    }
    set n1 [llength [lindex [dict get $axes 1] 1]]
    set n2 [llength [lindex [dict get $axes 2] 1]]
    if {[llength $rows] != $n1} {error "$table has [llength $rows] rows for $n1 index_1 values"}
    foreach r $rows {
        if {[llength $r] != $n2} {error "$table has a row of [llength $r] values for $n2 index_2 values"}
    }
    set i1 [lmap v [lindex [dict get $axes 1] 1] {expr {$v * ($swap ? $ck : $tk)}}]
    set i2 [lmap v [lindex [dict get $axes 2] 1] {expr {$v * ($swap ? $tk : $ck)}}]
    set values [lmap r $rows {lmap v $r {expr {$v * $tk}}}]
    return [dict create slew [expr {$swap ? $i2 : $i1}] load [expr {$swap ? $i1 : $i2}] \
                swap $swap values $values rows_at $rows_at time_unit_ns $tk \
                nom_voltage $nom_voltage nom_temperature $nom_temperature]
}

# Position of X in index list L, matched to 1e-6 relative; -1 when absent.
proc eslice::checks::resim::index_of {l x} {
    set i 0
    foreach v $l {
        if {abs($v - $x) <= 1e-6 * max(abs($x), 1e-12)} {return $i}
        incr i
    }
    return -1
}

# The table value (ns) at index point SLEW (ns), LOAD (pF), exactly at
# index points: no interpolation.  Returns {value i j} with i, j the row
# and column in the file's values.
proc eslice::checks::resim::table_value {tab slew load} {
    set is [index_of [dict get $tab slew] $slew]
    set il [index_of [dict get $tab load] $load]
    if {$is < 0} {error "input transition $slew ns is not an index of the table"}
    if {$il < 0} {error "load $load pF is not an index of the table"}
    set i [expr {[dict get $tab swap] ? $il : $is}]
    set j [expr {[dict get $tab swap] ? $is : $il}]
    return [list [lindex [dict get $tab values] $i $j] $i $j]
}

# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

# Is the simulated SIM within the limit of the table value TABLE (both in
# ns)?  The allowance is 5 % of the table value or 2 ps, whichever is
# larger (eslice specification, section 7, check 7.6).
proc eslice::checks::resim::within {sim table} {
    variable tol_rel
    variable tol_abs_ns
    foreach v [list $sim $table] {
        if {![string is double -strict $v]} {error "resim: '$v' is not a number"}
    }
    if {$table <= 0} {error "resim: table value $table ns is not positive"}
    set allow [expr {max($tol_rel * $table, $tol_abs_ns)}]
    return [expr {abs($sim - $table) <= $allow}]
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

# The lines "* arc:", "* point:", "* pins:" of a bench deck, as a dict.
proc eslice::checks::resim::bench_info {deck} {
    set d {}
    foreach l [split [eslice::slurp $deck] \n] {
        if {[regexp {^\*\s*(arc|point|pins):\s*(.*)$} $l -> k v]} {
            if {[dict exists $d $k]} {error "$deck: two '$k' lines"}
            dict set d $k [string trim $v]
        }
    }
    foreach k {arc point pins} {
        if {![dict exists $d $k]} {error "$deck: no '* $k:' line"}
    }
    set arc [dict get $d arc]
    if {[llength $arc] != 8 || [lindex $arc 0] ne "pin" || [lindex $arc 2] ne "related_pin" \
            || [lindex $arc 4] ne "timing_type" || [lindex $arc 6] ne "table" \
            || [lindex $arc 7] ni {cell_rise cell_fall}} {
        error "$deck: arc line not understood: $arc"
    }
    set pt [dict get $d point]
    if {[llength $pt] != 4 || [lindex $pt 0] ne "input_transition" \
            || [lindex $pt 2] ne "total_output_net_capacitance" \
            || ![string is double -strict [lindex $pt 1]] || ![string is double -strict [lindex $pt 3]]} {
        error "$deck: point line not understood: $pt"
    }
    set pins {}
    foreach p [dict get $d pins] {
        if {![regexp {^([^=]+)=(\S+)$} $p -> pin node]} {error "$deck: pins entry '$p' not understood"}
        dict set pins $pin $node
    }
    return [dict create pin [lindex $arc 1] related [lindex $arc 3] ttype [lindex $arc 5] \
                table [lindex $arc 7] \
                slew [lindex $pt 1] load [lindex $pt 3] pins $pins]
}

# Run the bench once with driver width W (um); returns a dict of the
# measures.  A failed run or measure is an error.
proc eslice::checks::resim::bench_run {dir tag template fields w} {
    set deck [string map [concat $fields [list @WDRV@ ${w}u]] $template]
    if {[regexp {@[A-Z]+@} $deck m]} {error "resim: bench field $m not filled"}
    eslice::spit [file join $dir $tag.sp] $deck
    set text [eslice::ngspice resim $dir $tag.sp $tag]
    return [eslice::ngspice_log "resim ($tag)" $text {slew delay ebefore qbefore eafter qafter}]
}

# Simulate the arc at one corner.  The driver width is found by a secant
# search on 1/w (the slew of an inverter stage is close to linear in 1/w),
# kept within [wmin, wmax], at most max_runs runs.  Returns a dict: delay
# and slew (ns), w (um), runs.
proc eslice::checks::resim::simulate {cell netlist deckfile corner dir} {
    variable corners
    variable slew_tol
    variable max_runs
    variable wmin
    variable wmax
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set info [bench_info $deckfile]
    set ports [eslice::lvs::subckt_ports $netlist $cell]
    set map [dict get $info pins]
    set conn {}
    foreach p $ports {
        if {![dict exists $map $p]} {error "resim: port $p of $cell has no node in [file tail $deckfile]"}
        lappend conn [dict get $map $p]
    }
    dict for {p n} $map {
        if {$p ni $ports} {error "resim: [file tail $deckfile] names pin $p, not a port of $cell"}
    }
    set fields [list @MODEL@ [dict get $c model] @TEMP@ [dict get $c temp] @VDD@ $vdd \
                    @NETLIST@ $netlist @CLOAD@ [expr {[dict get $info load] * 1e3}]f \
                    @XDUT@ "XDUT $conn $cell"]
    set template [eslice::slurp $deckfile]
    file mkdir $dir
    set target [expr {[dict get $info slew] * 1e-9}]
    # a first width of 0.5 um, a step that takes the slew as proportional
    # to 1/w, then secant steps in x = 1/w
    set pts {}
    set best {}
    set w 0.5
    for {set run 1} {$run <= $max_runs} {incr run} {
        set m [bench_run $dir ${corner}_$run $template $fields [format %.5f $w]]
        set s [dict get $m slew]
        set err [expr {($s - $target) / $target}]
        if {$best eq "" || abs($err) < abs([dict get $best err])} {
            set best [dict create w $w m $m err $err run $run]
        }
        if {abs($err) <= $slew_tol} break
        lappend pts [list [expr {1.0 / $w}] $s]
        if {[llength $pts] == 1} {
            # slew about proportional to 1/w
            set x [expr {[lindex $pts 0 0] * $target / $s}]
        } else {
            lassign [lindex $pts end-1] x0 s0
            lassign [lindex $pts end] x1 s1
            if {$s1 == $s0} {error "resim: driver slew does not change with its width"}
            set x [expr {$x1 + ($target - $s1) * ($x1 - $x0) / ($s1 - $s0)}]
        }
        if {$x <= 0} {set x [expr {1.0 / $wmax}]}
        set w [expr {min(max(1.0 / $x, $wmin), $wmax)}]
        if {[llength $pts] >= 2 && $w == 1.0 / [lindex $pts end 0]} {
            error "resim: the driver cannot make a [dict get $info slew] ns slew at $corner\
                   (width held at $w um, slew [format %.4f [expr {$s * 1e9}]] ns)"
        }
    }
    set m [dict get $best m]
    if {abs([dict get $best err]) > $slew_tol} {
        error "resim: driver slew [format %.4f [expr {[dict get $m slew] * 1e9}]] ns did not reach\
               [dict get $info slew] ns within [expr {$slew_tol * 100}] % in $max_runs runs at $corner"
    }
    # The cell must have held 0 before the edge and risen after it; the
    # pin E must have been fully low before and high after.
    set rise [expr {[dict get $info table] eq "cell_rise"}]
    set qb [dict get $m qbefore]
    set qa [dict get $m qafter]
    if {$rise ? ($qb > 0.1 * $vdd || $qa < 0.9 * $vdd) : ($qb < 0.9 * $vdd || $qa > 0.1 * $vdd)} {
        error "resim: $cell output went from $qb V to $qa V at $corner, not the intended edge"
    }
    if {[dict get $m ebefore] > 0.1 * $vdd || [dict get $m eafter] < 0.9 * $vdd} {
        error "resim: the driven pin did not swing rail to rail at $corner"
    }
    return [dict create delay [expr {[dict get $m delay] * 1e9}] \
                slew [expr {[dict get $m slew] * 1e9}] w [dict get $best w] \
                runs [dict get $best run]]
}

# ---------------------------------------------------------------------------
# The check
# ---------------------------------------------------------------------------

# The table value (ns) at the bench's index point, per corner, from the
# Liberty files <cell>_<corner>.lib in LIBDIR.  A missing or garbled file,
# or one whose nominal voltage and temperature are not its corner's, is
# an error.
proc eslice::checks::resim::tables {cell info libdir} {
    variable corners
    set tables {}
    dict for {corner c} $corners {
        set lib [file join $libdir ${cell}_[dict get $c lib].lib]
        set tab [liberty_table $lib $cell [dict get $info pin] [dict get $info related] \
                     [dict get $info table] [dict get $info ttype]]
        if {abs([dict get $tab nom_voltage] - [dict get $c vdd]) > 1e-6 \
                || abs([dict get $tab nom_temperature] - [dict get $c temp]) > 1e-6} {
            error "[file tail $lib] is for [dict get $tab nom_voltage] V\
                   [dict get $tab nom_temperature] C, not the $corner corner"
        }
        lassign [table_value $tab [dict get $info slew] [dict get $info load]] v
        dict set tables $corner $v
    }
    return $tables
}

# The verdict from the simulated delays SIMS (corner -> ns) and the table
# values TABLES (corner -> ns): a result dict whose figure names each
# corner's pair and its difference.
proc eslice::checks::resim::judge {cell info sims tables} {
    variable corners
    set pass 1
    set parts {}
    dict for {corner c} $corners {
        if {![dict exists $sims $corner] || ![dict exists $tables $corner]} {
            error "resim: no $corner value"
        }
        set d [dict get $sims $corner]
        set tv [dict get $tables $corner]
        set ok [within $d $tv]
        if {!$ok} {set pass 0}
        lappend parts [format "%s %.4f ns vs table %.4f ns (%+.1f %%%s)" $corner $d $tv \
                           [expr {100.0 * ($d - $tv) / $tv}] [expr {$ok ? "" : ", outside"}]]
    }
    set fig [format "%s->%s %s at %s ns, %s pF: %s" [dict get $info related] [dict get $info pin] \
                 [dict get $info table] [dict get $info slew] [dict get $info load] [join $parts {; }]]
    return [eslice::result 7.6 resim $cell $pass $fig]
}

# The check on explicit files.  LIBDIR holds <cell>_<corner>.lib.  Every
# Liberty file is read before any simulation, so a missing or garbled
# one fails at once.  The simulated figures are kept in DIR/result.dict.
proc eslice::checks::resim::run {cell netlist deckfile libdir dir} {
    variable corners
    foreach f [list $netlist $deckfile] {
        if {![file readable $f]} {error "missing $f"}
    }
    set info [bench_info $deckfile]
    set tables [tables $cell $info $libdir]
    file delete -force $dir
    file mkdir $dir
    set sims {}
    set record {}
    foreach corner [dict keys $corners] {
        set sim [simulate $cell [file normalize $netlist] $deckfile $corner [file join $dir $corner]]
        dict set sims $corner [dict get $sim delay]
        dict set record $corner [dict merge $sim [dict create table [dict get $tables $corner]]]
    }
    eslice::spit [file join $dir result.dict] "$record\n"
    return [judge $cell $info $sims $tables]
}

# The registered check: the extracted netlist (the cell as laid out, with
# its parasitic capacitance and pre_layout=0), the cell's bench and the
# committed Liberty files under views/lib/.
proc eslice::checks::resim {cell desc} {
    set netlist [eslice::fresh $cell ext ext/$cell.spice]
    set deck [file join $eslice::root bench resim $cell.sp]
    set libdir [file join $eslice::root views lib]
    return [eslice::checks::resim::run $cell $netlist $deck $libdir \
                [eslice::builddir $cell check resim]]
}

eslice::register_check {leaf tile} 7.6 resim eslice::checks::resim
