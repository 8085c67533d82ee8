# Check 7.2: LVS (eslice specification, section 7), with both setups the
# specification names, each against the cell's schematic netlists (its CDL
# view, views/cdl.tcl; for a tile, the netlists eslice::tile writes over
# the leaf's):
#
#   netgen   with the kit's setup: the Magic-extracted layout netlist
#            (build/CELL/ext/CELL_lvs.spice, ext2spice lvs) against the
#            schematic's SPICE netlist (build/CELL/CELL.spice, X calls)
#              netgen -batch lvs "LAYOUT CELL" "SPICE CELL" \
#                  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
#                  lvs.rpt -json
#   KLayout  the kit's deck, the one the inverter lab runs from KLayout's
#            menu ("Layout an Inverter in IHP SG13G2 with KLayout including
#            DRC and LVS", sections 30 to 33), here through the kit's
#            command-line runner: the GDS (build/CELL/CELL.gds) against the
#            CDL (build/CELL/CELL.cdl, M device cards)
#              $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
#                  --layout=CELL.gds --netlist=CELL.cdl --topcell=CELL \
#                  --run_dir=DIR --run_mode=deep
#            Deep (hierarchical) mode, as the block's LVS (7.11) runs it:
#            in flat mode the labels of the leaf and of the tile join on
#            one net ("Q,Q[0]"), and run_lvs.py says "Status | FAIL" over a
#            cross-reference in which every circuit matches (measured on
#            reg1x2; the deck's verdict is compare && flag_missing_ports,
#            its strict port check).  run_lvs.py has no thread option; the
#            deck sets none, and a run used one core here (77 to 80 % CPU,
#            /usr/bin/time, dice_latch and reg1x2).
#
# Tolerances, per setup, measured against the layout's 0.30 um width of
# NMOS MN0 and 0.13 um length of PMOS MP1 of dice_latch (one value planted
# in the schematic, both netlists carry it; tests/31_lvs.test lvs-5.*):
#   netgen   The kit's setup gives every sg13_lv_nmos and sg13_lv_pmos
#              property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}
#            (ihp-sg13g2_setup.tcl, section "(MOS) transistors and
#            varactor"), and merges parallel devices (w add, l critical).
#            netgen takes the difference relative to the mean of the two
#            values.  Measured (netgen 1.5.321): W 0.3030 um (0.995 %) and
#            0.2971 um (0.971 %), L 0.1313 um (0.995 %) and 0.1288 um
#            (0.927 %) pass; W 0.3031 um (1.03 %) and 0.2970 um (1.005 %),
#            L 0.1314 um (1.07 %) and 0.1287 um (1.005 %) are property
#            errors.
#   KLayout  The kit's deck reads a MOS card into KLayout's four-terminal
#            MOS class (rule_decks/custom_reader.lvs, create_mos) and sets
#            no tolerance on it (custom_devices.lvs sets tolerances for
#            inductors and diodes only), so W and L compare with KLayout's
#            own default, a relative difference of about 1e-6.  Measured
#            (KLayout 0.30.8, run_lvs.py of the kit): W 0.3000003 um
#            (1.0e-6) and 0.2999997 um (1.0e-6), L 0.1300001 um (7.7e-7)
#            and 0.1299999 um (7.7e-7) match; W 0.3000004 um (1.3e-6) and
#            0.2999996 um (1.3e-6), L 0.1300002 um (1.5e-6) and
#            0.1299998 um (1.5e-6) do not (the device pair is listed with
#            both values).  Any W or L that a layout on the kit's 0.005 um
#            grid can differ by is past it.
#
# Verdict.  PASS needs each of:
#   netgen   (it exits 0 on a mismatch and prints "match uniquely" in the
#            per-cell sections of a failing report)
#            - the final result block (from the one "Final result:" line to
#              the end) reads exactly "Circuits match uniquely." then "."
#              (the line netgen ends a clean verdict with); any property
#              error, pin, net or device mismatch line there is a FAIL; a
#              line not known is an error;
#            - the body: each compared cell's section ("Subcircuit
#              summary:") ends in its own verdict line, and each of those
#              reads "Netlists match uniquely."; one that says "Netlists do
#              not match.", "... with port errors." or "... with property
#              errors." fails even under a clean final block, and a body
#              whose cell verdicts do not number its compared cells is an
#              error.  Real reports read here: dice_latch's body holds two
#              black-box sections (sg13_lv_nmos, sg13_lv_pmos: "Cell pin
#              lists are equivalent.", "Device classes ... are
#              equivalent.") and one compared cell, dice_latch, with
#              "Netlists match uniquely."; reg1x2's (a hierarchical tile)
#              holds the same black boxes and two compared cells,
#              dice_latch then reg1x2, each with "Netlists match
#              uniquely.".  No clean report says "do not match" anywhere;
#            - the JSON report (-json) holds the top cell once, with no bad
#              nets, no bad elements, no property list, and equal device
#              and net counts;
#   KLayout  (run_lvs.py exits 0 on a mismatch)
#            - the .lvsdb cross-reference, read by KLayout
#              (scripts/lvs_verdict.py), pairs every circuit with Match,
#              the top cell among them, with no error in the report's log
#              (the deck's strict port check, flag_missing_ports, writes
#              "Port mismatch 'D' vs. 'E'" there on a pair that matched by
#              its devices and nets: F7, two inputs swapped, is caught by
#              it), and
#            - run_lvs.py's summary holds one "Status | PASS" line; the two
#              must agree (eslice::lvs::klayout_verdict; the block's LVS,
#              7.11, reads its run with the same procedure).  A device pair
#              listed with other W or L values is named in the reason;
#   ports    the .subckt lines of the layout netlist, the SPICE netlist and
#            the CDL list the cell's ports in the cell's order (for a leaf
#            views/cdl.tcl, for a tile the order its builder gave):
#            both tools match pins by name, so a port swap in a .subckt
#            line alone passes both (measured: D and E swapped on the CDL's
#            line, run_lvs.py "Status | PASS", its extracted netlist lists
#            every net as a port in an order of its own; netgen "Circuits
#            match uniquely.").
# The verdict line names both setups' results.  A missing tool (netgen,
# klayout, the Python with the klayout module), netlist, GDS, report, JSON
# or .lvsdb, an empty, truncated or garbled report of either setup is a
# FAIL of 7.2 that names the setup ("netgen: cannot run: ...").
#
#   eslice::lvs::run LAYOUT NETLIST CELL RUNDIR -> netgen: dict (see
#       parse), plus ports_layout, ports_cdl (of NETLIST), port_error
#   eslice::lvs::parse REPORT JSON CELL -> dict match 0|1, reason TEXT,
#       devices N (layout side), nets N
#   eslice::lvs::klayout_run GDS CDL TOP RUNDIR -> dict match 0|1, status,
#       pairs, counts, devices, reason, seconds
#   eslice::lvs::klayout_verdict LVSDB TOP RUNLOG DIR -> the same but
#       seconds, from a finished run
#   eslice::lvs::subckt_ports NETLIST CELL -> the ports of .subckt CELL
#   eslice::lvs::port_diff A B -> "" when the lists are equal, else a reason
#
# Work files: build/CELL/check/lvs/netgen/ and build/CELL/check/lvs/klayout/
# (each a fresh folder on each run).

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

# ---------------------------------------------------------------------------
# netgen
# ---------------------------------------------------------------------------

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

# The verdict line netgen ends each compared cell's section of the body
# with (netgen's netcmp: "Netlists do not match.", "... with port
# errors.", "Netlists match uniquely" or "... with N symmetries", then "."
# or " with property errors.").  Every body line that starts "Netlists " is
# one of these; another is not understood and fails the run.
proc eslice::lvs::cell_lines {} {
    return {
        {^Netlists match uniquely\.$}                                   clean
        {^Netlists do not match\.$}                                     mismatch
        {^Netlists match uniquely with port errors\.$}                  pins
        {^Netlists match uniquely with port and property errors\.$}     pins
        {^Netlists match (uniquely|with [0-9]+ symmetr(y|ies)) with property errors\.$} property
        {^Netlists match with [0-9]+ symmetr(y|ies)\.$}                 symmetry
    }
}

# The reason of a verdict kind.
proc eslice::lvs::reason_of {kind} {
    return [dict get {
        property "property errors (W or L beyond the setup's 1 % tolerance)"
        pins     "pins do not match"
        mismatch "netlists do not match"
        symmetry "match not unique (symmetries left)"
    } $kind]
}

# The body of a netgen report (the text before its final result): a list
# of {cell kind line}, one per compared cell, in order.  A cell verdict
# line that is not known, or a count of them that is not the count of
# compared cells, raises an error.
proc eslice::lvs::body_verdicts {body report} {
    set out {}
    set cell ""
    set summaries 0
    set insummary 0
    foreach l [split $body \n] {
        if {$l eq "Subcircuit summary:"} {
            incr summaries
            set insummary 1
            set cell ""
            continue
        }
        if {$insummary && [regexp {^Circuit 1: (\S+)\s} $l -> nm]} {
            set cell $nm
            set insummary 0
            continue
        }
        if {![string match "Netlists *" $l]} continue
        set kind ""
        foreach {re k} [eslice::lvs::cell_lines] {
            if {[regexp $re $l]} {set kind $k; break}
        }
        if {$kind eq ""} {
            error "lvs: unparsed cell verdict in the body of $report: '[string range $l 0 79]'"
        }
        lappend out [list $cell $kind $l]
    }
    if {$summaries == 0} {
        error "lvs: the body of $report compares no cell (no \"Subcircuit summary:\"; truncated or not a netgen report)"
    }
    if {[llength $out] != $summaries} {
        error "lvs: the body of $report holds [llength $out] cell verdict(s) for $summaries compared cell(s) (truncated or garbled)"
    }
    return $out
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
    set body [string range $text 0 [expr {[lindex $starts 0 0] - 1}]]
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
        set reason [eslice::lvs::reason_of property]
    } elseif {"pins" in $kinds} {
        set reason [eslice::lvs::reason_of pins]
    } elseif {"mismatch" in $kinds} {
        set reason [eslice::lvs::reason_of mismatch]
    } elseif {"symmetry" in $kinds} {
        set reason [eslice::lvs::reason_of symmetry]
    } else {
        error "lvs: the final result of $report is not a verdict: [join $kinds {, }]"
    }
    # The body: every compared cell's own verdict.  A clean final block
    # over a body that says otherwise is no match.
    set cells [eslice::lvs::body_verdicts $body $report]
    if {$match} {
        foreach c $cells {
            lassign $c cname kind line
            if {$kind ne "clean"} {
                set match 0
                set reason "[eslice::lvs::reason_of $kind] (the report's body says\
                    '$line' for $cname under a clean final result)"
                break
            }
        }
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
    if {!$match && $reason eq [eslice::lvs::reason_of property]
            && [dict exists $top properties]} {
        # Name the first device and property from the JSON entry.
        # Each entry: {{DEV1 {{name value} ...}} {DEV2 {{name value} ...}}},
        # circuit 1 the layout, circuit 2 the schematic netlist.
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

# ---------------------------------------------------------------------------
# KLayout: the kit's run_lvs.py
# ---------------------------------------------------------------------------

# Run the kit's run_lvs.py on GDS (top cell TOP) against CDL in a fresh
# RUNDIR, deep mode, and read its verdict.
proc eslice::lvs::klayout_run {gds cdl top rundir} {
    foreach {what f} [list GDS $gds CDL $cdl] {
        if {![file isfile $f] || [file size $f] == 0} {error "lvs (KLayout): no $what $f"}
    }
    set gds [file normalize $gds]
    set cdl [file normalize $cdl]
    set rundir [file normalize $rundir]
    file delete -force $rundir
    file mkdir $rundir
    # run_lvs.py calls klayout itself; without it the run ends with a
    # message only in its log.
    eslice::tool klayout
    set deck [eslice::kitfile libs.tech klayout tech lvs run_lvs.py]
    set runlog [file join $rundir run_lvs.out]
    set t0 [eslice::clock_ms]
    eslice::run $runlog -dir $rundir [eslice::python] $deck \
        --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$rundir --run_mode=deep
    set secs [expr {([eslice::clock_ms] - $t0) / 1000.0}]
    # run_lvs.py names its report after the layout file up to its first dot.
    set lvsdb [file join $rundir [lindex [split [file tail $gds] .] 0].lvsdb]
    set v [eslice::lvs::klayout_verdict $lvsdb $top $runlog $rundir]
    dict set v seconds $secs
    return $v
}

# The verdict of a finished run_lvs.py: the .lvsdb cross-reference (read
# by KLayout, scripts/lvs_verdict.py) and run_lvs.py's own summary (RUNLOG,
# its output) must both say match; when they disagree it is an error.
# Returns a dict: match 0|1, status PASS|FAIL, pairs {{LAYOUT SCHEMATIC
# STATUS} ...}, counts {LAYOUT {DEVICES NETS PINS} ...} (not matched),
# devices {{CIRCUIT STATUS LDEV LCLASS LW LL SDEV SCLASS SW SL} ...}, logs
# {{CIRCUIT E|W MESSAGE} ...} (the report's log: the deck's strict port
# check writes its errors there), reason ("" on a match).
proc eslice::lvs::klayout_verdict {lvsdb top runlog dir} {
    if {![file isfile $lvsdb]} {error "lvs (KLayout): no report $lvsdb"}
    set log [file join $dir lvs_verdict.log]
    eslice::run $log [eslice::python] [file join $eslice::root scripts lvs_verdict.py] $lvsdb $top
    set pairs {}
    set counts {}
    set devices {}
    set logs {}
    set verdict ""
    foreach l [split [eslice::slurp $log] \n] {
        if {[regexp {^@@LVS pair (\S+) (\S+) (\S+)$} $l -> a b s]} {lappend pairs [list $a $b $s]; continue}
        if {[regexp {^@@LVS counts (\S+) (\d+) (\d+) (\d+)$} $l -> a nd nn np]} {
            dict set counts $a [list $nd $nn $np]
            continue
        }
        if {[regexp {^@@LVS device ((?:\S+ ){9}\S+)$} $l -> words]} {lappend devices $words; continue}
        if {[regexp {^@@LVS log (\S+) ([EW]) (.+)$} $l -> a sev msg]} {
            lappend logs [list $a $sev $msg]
            continue
        }
        if {[regexp {^@@LVS verdict (MATCH|MISMATCH)$} $l -> v]} {set verdict $v; continue}
        if {[string trim $l] ne ""} {error "lvs (KLayout): unparsed line of the verdict reader: $l"}
    }
    if {$verdict eq ""} {error "lvs (KLayout): the verdict reader gave no verdict (log $log)"}
    # run_lvs.py's summary (it exits 0 on a mismatch).
    set text [eslice::slurp $runlog]
    set status [regexp -all -inline {\|\s*Status\s*\|\s*(PASS|FAIL)\s*\|} $text]
    if {[llength $status] != 2} {error "lvs (KLayout): run_lvs.py printed no single Status line ($runlog)"}
    set status [lindex $status 1]
    if {($verdict eq "MATCH") != ($status eq "PASS")} {
        error "lvs (KLayout): the .lvsdb says $verdict but run_lvs.py says $status"
    }
    set match [expr {$verdict eq "MATCH"}]
    set v [dict create match $match status $status pairs $pairs counts $counts \
               devices $devices logs $logs reason ""]
    if {!$match} {dict set v reason [eslice::lvs::klayout_reason $v]}
    return $v
}

# The reason of a KLayout mismatch: a device pair whose W or L differ
# (first one listed), else a circuit without partner, else the counts of
# what did not match in the first circuit that is not Match, else (every
# pair matched) the errors of the report's log: the deck's port check
# writes there on a pair that matched by its devices and nets but whose
# top-level port names do not.
proc eslice::lvs::klayout_reason {v} {
    foreach d [dict get $v devices] {
        lassign $d circ st ldev lcls lw ll sdev scls sw sl
        if {$ldev eq "-" || $sdev eq "-"} continue
        foreach {p a b} [list W $lw $sw L $ll $sl] {
            if {[string is double -strict $a] && [string is double -strict $b] && $a != $b} {
                return "property errors (W or L beyond the deck's tolerance): $p $a (layout $ldev)\
                    against $b (CDL $sdev) in $circ"
            }
        }
    }
    foreach p [dict get $v pairs] {
        lassign $p a b st
        if {$st eq "Match"} continue
        if {$b eq "-"} {return "netlists do not match (circuit $a has no partner in the CDL)"}
        if {$a eq "-"} {return "netlists do not match (circuit $b has no partner in the layout)"}
        set c [expr {[dict exists $v counts $a] ? [dict get $v counts $a] : {? ? ?}}]
        lassign $c nd nn np
        return "netlists do not match ($a: devices $nd, nets $nn, pins $np not matched)"
    }
    set errs [lmap e [dict get $v logs] {expr {[lindex $e 1] eq "E" ? $e : [continue]}}]
    if {[llength $errs]} {
        set circ [lindex $errs 0 0]
        set msgs [lmap e $errs {expr {[lindex $e 0] eq $circ ? [lindex $e 2] : [continue]}}]
        set more [expr {[llength $msgs] > 3 ? ", ..." : ""}]
        return "every circuit matched, but the report's log holds errors ($circ: [join [lrange $msgs 0 2] {, }]$more)"
    }
    return "netlists do not match (run_lvs.py status [dict get $v status])"
}

# ---------------------------------------------------------------------------
# The check
# ---------------------------------------------------------------------------

proc eslice::checks::lvs {cell desc} {
    set dir [eslice::builddir $cell]
    # Each netlist is taken only when its view was made from the present
    # sources (eslice::fresh); a stale or missing one fails the part that
    # reads it, and the port check names it.
    set layout [file join $dir ext ${cell}_lvs.spice]
    set spice [file join $dir $cell.spice]
    set cdl [file join $dir $cell.cdl]
    set gds [file join $dir $cell.gds]
    set work [file join $dir check lvs]
    file delete -force $work
    # A leaf's port order is its schematic's; a tile's is the one its
    # builder gave its ports (eslice::tile, written to cell.dict).
    if {[dict get $desc kind] eq "tile"} {
        set want [dict get $desc ports]
    } else {
        set want [eslice::views::cdl_ports $cell]
    }
    set parts {}
    set pass 1
    # netgen
    if {[catch {
        eslice::fresh $cell ext ext/${cell}_lvs.spice
        eslice::fresh $cell cdl $cell.spice
        eslice::lvs::run $layout $spice $cell [file join $work netgen]
    } r]} {
        lappend parts "netgen: cannot run: [lindex [split $r \n] 0]"
        set pass 0
    } elseif {[dict get $r match]} {
        lappend parts "netgen match, [dict get $r devices] devices"
    } else {
        lappend parts "netgen: [dict get $r reason]"
        set pass 0
    }
    # KLayout
    if {[catch {
        eslice::fresh $cell cdl $cell.cdl
        eslice::lvs::klayout_run $gds $cdl $cell [file join $work klayout]
    } k]} {
        lappend parts "klayout: cannot run: [lindex [split $k \n] 0]"
        set pass 0
    } elseif {[dict get $k match]} {
        set n [llength [dict get $k pairs]]
        lappend parts "klayout match, $n [expr {$n == 1 ? {circuit} : {circuits}}]"
    } else {
        lappend parts "klayout: [dict get $k reason]"
        set pass 0
    }
    # Port order of the three netlists' .subckt lines against the cell's.
    foreach {what f} [list layout $layout "SPICE netlist" $spice CDL $cdl] {
        if {[catch {
            eslice::fresh $cell [expr {$what eq "layout" ? "ext" : "cdl"}] \
                [string range $f [string length $dir/] end]
            eslice::lvs::subckt_ports $f $cell
        } got]} {
            lappend parts "port order of the $what: $got"
            set pass 0
            continue
        }
        set d [eslice::lvs::port_diff $got $want]
        if {$d ne ""} {
            lappend parts "port order of the $what is not the cell's ([join $want { }]): $d"
            set pass 0
        }
    }
    if {$pass} {
        lappend parts "ports [join $want { }]"
    }
    return [eslice::result 7.2 lvs $cell $pass [join $parts "; "]]
}

eslice::register_check {leaf tile} 7.2 lvs eslice::checks::lvs
