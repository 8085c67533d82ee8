# Check 7.2: LVS (eslice specification, section 7): netgen with the kit's
# setup, the Magic-extracted layout netlist (build/CELL/ext/CELL_lvs.spice,
# ext2spice lvs) against the CDL exported from the schematic
# (build/CELL/CELL.cdl).  For a tile, the CDL is the one eslice::tile
# writes: its structure over the leaf's exported schematic.
#
#   netgen -batch lvs "LAYOUT CELL" "CDL CELL" \
#          $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
#          lvs.rpt -json
#
# Tolerance.  The kit's setup gives every sg13_lv_nmos and sg13_lv_pmos
#   property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}
# (ihp-sg13g2_setup.tcl, section "(MOS) transistors and varactor"), and it
# merges parallel devices (w add, l critical).  A W or L that differs by
# more than 1 % is a property error.  netgen takes the difference relative
# to the mean of the two values.  Measured here (netgen 1.5.321, that setup,
# tests/31_lvs.test lvs-5.*) against the layout's 0.30 um NMOS and 0.13 um
# PMOS length: schematic W 0.3030 um (0.995 %) and 0.2971 um (0.971 %), L
# 0.1313 um (0.995 %) and 0.1288 um (0.927 %) pass; W 0.3031 um (1.03 %) and
# 0.2970 um (1.005 %), L 0.1314 um (1.07 %) and 0.1287 um (1.005 %) are
# property errors.
#
# Verdict.  netgen exits 0 on a mismatch and prints "match uniquely" in the
# per-cell sections of a failing report, so only the final result block
# counts (the text from the one "Final result:" line to the end).  PASS
# needs all of:
#   - the final block reads exactly "Circuits match uniquely." then "." (the
#     line netgen ends a clean verdict with); any property error, pin, net
#     or device mismatch line there is a FAIL; a line not known is an error;
#   - the JSON report (-json) holds the top cell once, with no bad nets, no
#     bad elements, no property list, and equal device and net counts;
#   - the .subckt lines of both netlists list the same ports in the same
#     order, and that order is the cell's (views/cdl.tcl): netgen matches
#     pins by name, so a port swap alone passes it.
# A missing netgen, netlist, report or JSON file, an empty, truncated or
# garbled report raise an error, which eslice::check turns into FAIL.
#
#   eslice::lvs::run LAYOUT CDL CELL RUNDIR -> dict (see parse), plus
#       ports_layout, ports_cdl, port_error ("" when equal)
#   eslice::lvs::parse REPORT JSON CELL -> dict match 0|1, reason TEXT,
#       devices N (layout side), nets N
#   eslice::lvs::subckt_ports NETLIST CELL -> the ports of .subckt CELL
#   eslice::lvs::port_diff A B -> "" when the lists are equal, else a reason
#
# Work files: build/CELL/check/lvs/ (a fresh folder on each run).

namespace eval eslice::lvs {}
namespace eval eslice::checks {}

proc eslice::lvs::setup {} {
    return [eslice::kitfile libs.tech netgen ihp-sg13g2_setup.tcl]
}

# The ports of ".subckt CELL" in a SPICE netlist (continuation lines
# joined, parameters "k=v" dropped).  Exactly one such line must exist.
proc eslice::lvs::subckt_ports {netlist cell} {
    set text [eslice::slurp $netlist]
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    set found {}
    foreach l $lines {
        set t [string trim $l]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $cell} {
            set ports {}
            foreach p [lrange $t 2 end] {
                if {[string first = $p] >= 0} break
                lappend ports $p
            }
            lappend found $ports
        }
    }
    if {[llength $found] == 0} {error "lvs: no .subckt $cell line in $netlist"}
    if {[llength $found] > 1} {error "lvs: [llength $found] .subckt $cell lines in $netlist"}
    set ports [lindex $found 0]
    if {[llength $ports] == 0} {error "lvs: .subckt $cell in $netlist has no ports"}
    return $ports
}

# Compare two port lists in order.  "" when equal; else the first position
# that differs, or the length difference.
proc eslice::lvs::port_diff {a b} {
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $a $i]
        set y [lindex $b $i]
        if {$x ne $y} {
            if {$x eq ""} {return "port [expr {$i + 1}]: none against '$y'"}
            if {$y eq ""} {return "port [expr {$i + 1}]: '$x' against none"}
            return "port [expr {$i + 1}]: '$x' against '$y'"
        }
    }
    return ""
}

# The verdict lines netgen may print in its final result block; anything
# else there is not understood and fails the run.
proc eslice::lvs::final_lines {} {
    return {
        {^Circuits match uniquely\.$}                 clean
        {^\.$}                                        end
        {^Property errors were found\.$}              property
        {^The following cells had property errors:$}  property
        {^Netlists do not match\.$}                   mismatch
        {^Top level cell failed pin matching\.$}      pins
        {^Subcell\(s\) failed matching\.$}            mismatch
        {^The following subcells failed to match:$}   mismatch
        {^Circuits match uniquely with port errors\.$} pins
        {^Circuits match with [0-9]+ symmetr(y|ies)\.$} symmetry
        {^Port matching may fail to disambiguate symmetries\.$} symmetry
    }
}

proc eslice::lvs::parse {report json cell} {
    if {![file isfile $report]} {error "lvs: no netgen report $report"}
    set text [eslice::slurp $report]
    if {[string trim $text] eq ""} {error "lvs: empty netgen report $report"}
    set starts [regexp -all -indices -inline {(?n)^Final result: } $text]
    if {[llength $starts] == 0} {
        error "lvs: netgen report $report has no final result (truncated or not a netgen report)"
    }
    if {[llength $starts] > 1} {error "lvs: netgen report $report has [llength $starts] final results"}
    set block [string range $text [lindex $starts 0 0] end]
    # Kinds of the final block's lines, in order.
    set kinds {}
    set lines [split [string range $block [string length "Final result: "] end] \n]
    set names {}
    set inlist 0
    foreach l $lines {
        if {[string trim $l] eq ""} {set inlist 0; continue}
        # Cell names listed under "The following cells ..." (one per line,
        # indented by one space).
        if {$inlist && [regexp {^ (\S+)$} $l -> nm]} {lappend names $nm; continue}
        set kind ""
        foreach {re k} [eslice::lvs::final_lines] {
            if {[regexp $re $l]} {set kind $k; break}
        }
        if {$kind eq ""} {
            error "lvs: unparsed line in the final result of $report: '[string range $l 0 79]'"
        }
        set inlist [string match "The following*" $l]
        lappend kinds $kind
    }
    if {[llength $kinds] == 0} {error "lvs: the final result of $report is empty (truncated)"}
    # A clean verdict is "Circuits match uniquely." followed by "." and
    # nothing else; without the "." the report was cut.
    set match 0
    set reason ""
    if {$kinds eq {clean end}} {
        set match 1
    } elseif {$kinds eq {clean}} {
        error "lvs: the final result of $report ends after its first line (truncated)"
    } elseif {"property" in $kinds} {
        set reason "property errors (W or L beyond the setup's 1 % tolerance)"
    } elseif {"pins" in $kinds} {
        set reason "pins do not match"
    } elseif {"mismatch" in $kinds} {
        set reason "netlists do not match"
    } elseif {"symmetry" in $kinds} {
        set reason "match not unique (symmetries left)"
    } else {
        error "lvs: the final result of $report is not a verdict: [join $kinds {, }]"
    }

    # The JSON report: the top cell's entry.
    if {![file isfile $json]} {error "lvs: no netgen JSON report $json"}
    if {[catch {package require json} err]} {error "lvs: Tcl package json (tcllib) missing: $err"}
    if {[catch {::json::json2dict [eslice::slurp $json]} data]} {
        error "lvs: netgen JSON report $json does not parse: [lindex [split $data \n] 0]"
    }
    set tops {}
    foreach e $data {
        if {[catch {dict get $e name} nm]} continue
        if {[llength $nm] == 2 && [lindex $nm 0] eq $cell && [lindex $nm 1] eq $cell} {
            lappend tops $e
        }
    }
    if {[llength $tops] != 1} {
        error "lvs: netgen JSON report $json holds [llength $tops] entries for $cell, not one"
    }
    set top [lindex $tops 0]
    foreach key {devices nets badnets badelements} {
        if {![dict exists $top $key]} {error "lvs: netgen JSON report $json lacks '$key' for $cell"}
    }
    set counts {}
    foreach side [dict get $top devices] {
        set n 0
        foreach cls $side {
            if {[llength $cls] != 2 || ![string is integer -strict [lindex $cls 1]]} {
                error "lvs: netgen JSON report $json has a device entry that is not {class count}: $cls"
            }
            incr n [lindex $cls 1]
        }
        lappend counts $n
    }
    set nets [dict get $top nets]
    if {[llength $counts] != 2 || [llength $nets] != 2} {
        error "lvs: netgen JSON report $json does not give two circuits for $cell"
    }
    set jsonclean [expr {[lindex $counts 0] == [lindex $counts 1]
                         && [lindex $nets 0] == [lindex $nets 1]
                         && [llength [dict get $top badnets]] == 0
                         && [llength [dict get $top badelements]] == 0
                         && (![dict exists $top properties]
                             || [llength [dict get $top properties]] == 0)}]
    if {$match && !$jsonclean} {
        error "lvs: $report reads 'Circuits match uniquely' but $json lists errors for $cell"
    }
    if {!$match && $reason eq "property errors (W or L beyond the setup's 1 % tolerance)"
            && [dict exists $top properties]} {
        # Name the first device and property from the JSON entry.
        # Each entry: {{DEV1 {{name value} ...}} {DEV2 {{name value} ...}}},
        # circuit 1 the layout, circuit 2 the CDL.
        set p [lindex [dict get $top properties] 0]
        set prop [lindex $p 0 1 0]
        append reason ": [lindex $prop 0] [lindex $prop 1] (layout [lindex $p 0 0])\
            against [lindex $p 1 1 0 1] (CDL [lindex $p 1 0])"
    }
    if {!$match && [lindex $counts 0] != [lindex $counts 1]} {
        append reason " ([lindex $counts 0] devices in the layout, [lindex $counts 1] in the CDL)"
    }
    return [dict create match $match reason $reason devices [lindex $counts 0] \
                nets [lindex $nets 0]]
}

proc eslice::lvs::run {layout cdl cell rundir} {
    foreach f [list $layout $cdl] {
        if {![file isfile $f]} {error "lvs: no netlist $f"}
    }
    set layout [file normalize $layout]
    set cdl [file normalize $cdl]
    set rundir [file normalize $rundir]
    # A fresh folder: a report of an earlier run is never read.
    file delete -force $rundir
    file mkdir $rundir
    set exe [eslice::tool netgen]
    set setup [eslice::lvs::setup]
    set report [file join $rundir lvs.rpt]
    set json [file join $rundir lvs.json]
    eslice::run [file join $rundir netgen.out] -dir $rundir $exe -batch lvs \
        [list $layout $cell] [list $cdl $cell] $setup $report -json
    set r [eslice::lvs::parse $report $json $cell]
    set pl [eslice::lvs::subckt_ports $layout $cell]
    set pc [eslice::lvs::subckt_ports $cdl $cell]
    dict set r ports_layout $pl
    dict set r ports_cdl $pc
    dict set r port_error [eslice::lvs::port_diff $pl $pc]
    return $r
}

proc eslice::checks::lvs {cell desc} {
    set dir [eslice::builddir $cell]
    set layout [eslice::fresh $cell ext ext/${cell}_lvs.spice]
    set cdl [eslice::fresh $cell cdl $cell.cdl]
    set r [eslice::lvs::run $layout $cdl $cell [file join $dir check lvs]]
    # A leaf's port order is its schematic's; a tile's is the one its
    # builder gave its ports (eslice::tile, written to cell.dict).
    if {[dict get $desc kind] eq "tile"} {
        set want [dict get $desc ports]
    } else {
        set want [eslice::views::cdl_ports $cell]
    }
    set ports [join [dict get $r ports_cdl] " "]
    set problems {}
    if {![dict get $r match]} {lappend problems "netgen: [dict get $r reason]"}
    if {[dict get $r port_error] ne ""} {
        lappend problems "port order of the .subckt lines differs, layout against CDL,\
            [dict get $r port_error] (layout [join [dict get $r ports_layout] { }],\
            CDL $ports)"
    }
    set d [eslice::lvs::port_diff [dict get $r ports_cdl] $want]
    if {$d ne ""} {
        lappend problems "CDL port order is not the cell's ([join $want { }]): $d"
    }
    if {[llength $problems] == 0} {
        return [eslice::result 7.2 lvs $cell 1 \
                    "match, [dict get $r devices] devices, ports $ports"]
    }
    # When netgen matched, say so: the port order alone failed.
    if {[dict get $r match]} {set problems [linsert $problems 0 "netgen match"]}
    return [eslice::result 7.2 lvs $cell 0 [join $problems "; "]]
}

eslice::register_check {leaf tile} 7.2 lvs eslice::checks::lvs
