# Check 7.2 (LVS with netgen and with the kit's KLayout deck) and the CDL
# view of dice_latch (eslice specification, sections 6, 7 and 11).
#
#   lvs-1.*  the real check: on the leaf of the default design (read from
#            the sign-off, tests/25_signoff.test), and on a leaf of other
#            widths built in a copy of the repository; a tool of either
#            setup missing
#   lvs-2.*  the netgen report parser, on reports in tests/cases/lvs/
#   lvs-3.*  the .subckt port reader and the port-order comparison
#   lvs-4.*  the CDL view: export of the schematic in both forms (CDL with
#            M cards, SPICE netlist with X calls) and its checks
#   lvs-5.*  F11: one device's W or L just past / just inside each setup's
#            tolerance (patches to the schematic): netgen's 1 % (lvs-5.1 to
#            5.8), the KLayout deck's about 1e-6 (lvs-5.9 to 5.16)
#   lvs-6.*  F12: two ports swapped (in the CDL, in the SPICE netlist, and
#            in the schematic)
#   lvs-7.*  F2 and F6: patches to the layout code, the leaf rebuilt; each
#            setup's part fails
#   lvs-8.*  the KLayout verdict reader on the leaf's run: missing, garbled
#            and disagreeing reports, and a report whose log holds the
#            deck's port-check errors
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::lvst {
    variable cases [file join $::etest::root tests cases lvs]
    variable scratch [file join $::etest::root build tests lvs]
    variable base ""
    variable ports {D E Q VDD VSS}
}

proc ::lvst::case {name} {
    variable cases
    return [file join $cases $name]
}

# A fresh scratch folder for files made by a test.
proc ::lvst::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# Write TEXT as a report (and copy a JSON fixture beside it); returns the
# pair {report json}.
proc ::lvst::report {tag text {json match.json}} {
    set d [::lvst::dir $tag]
    set r [file join $d lvs.rpt]
    eslice::spit $r $text
    set j [file join $d lvs.json]
    if {$json ne ""} {file copy -force [::lvst::case $json] $j}
    return [list $r $j]
}

# A copy of the repository holding the leaf built by lvs-1.1 (its whole
# build/dice_latch folder), with PATCHES applied after the copy.
proc ::lvst::variant {tag patches} {
    variable base
    if {$base eq "" || ![file isdirectory [file join $base build dice_latch]]} {
        error "lvst: the leaf of lvs-1.1 was not built"
    }
    set d [::etest::copy $tag]
    file mkdir [file join $d build]
    file copy [file join $base build dice_latch] [file join $d build]
    foreach p $patches {::etest::patch $d $p}
    return $d
}

# The figure of check 7.2 in Magic output OUT.
proc ::lvst::figure {out} {
    foreach l [split $out \n] {
        if {[regexp {^7\.2\s+lvs\s+\S+\s+(PASS|FAIL)\s+(.*)$} $l -> v f]} {return [string trim $f]}
    }
    return ""
}

# The part of figure FIG that names setup WHO (netgen, klayout) or the
# ports ("port"): the parts are joined by "; ".
proc ::lvst::part {fig who} {
    foreach p [split [string map {"; " \x01} $fig] \x01] {
        if {[string match "$who*" $p]} {return $p}
    }
    return ""
}

proc ::lvst::seconds {t0} {
    return [format %.1f [expr {([eslice::clock_ms] - $t0) / 1000.0}]]
}

# ---------------------------------------------------------------------------
# lvs-1: the real check
# ---------------------------------------------------------------------------

test lvs-1.1 {the leaf built from source passes 7.2 in the sign-off: match, 38 devices, ports in order} -body {
    # the sign-off (tests/lib.tcl) ran 7.2 on the leaf of ::etest::build_design;
    # the base of the variants below is a copy holding that leaf's files
    # (its check work folders left out)
    set ::lvst::base [::etest::copy lvs_base]
    set src [file join $::etest::root build dice_latch]
    file mkdir [file join $::lvst::base build dice_latch]
    foreach f [glob -directory $src -tails *] {
        if {$f ne "check"} {file copy [file join $src $f] [file join $::lvst::base build dice_latch]}
    }
    ::etest::signoff_one dice_latch 7.2 lvs
} -result {PASS {netgen match, 38 devices; klayout match, 1 circuit; ports D E Q VDD VSS}}

test lvs-1.6 {the leaf built at -wn 0.42 -wp 0.60 passes 7.2, and both netlists carry those widths} -body {
    set t0 [eslice::clock_ms]
    set d [::etest::copy lvs_widths]
    set r [::etest::magic $d {
        eslice::leaf dice_latch -wn 0.42 -wp 0.60
        eslice::views dice_latch -only {cdl ext}
        eslice::check dice_latch -only 7.2
    }]
    puts "lvs-1.6: [::lvst::seconds $t0] s"
    set cdl [eslice::slurp [file join $d build dice_latch dice_latch.cdl]]
    set spice [eslice::slurp [file join $d build dice_latch dice_latch.spice]]
    list [::etest::verdict [dict get $r out] 7.2] \
        [regexp -all -line {^M\S+ .* sg13_lv_nmos w=0\.42u } $cdl] \
        [regexp -all -line {^M\S+ .* sg13_lv_pmos w=0\.60u } $cdl] \
        [regexp -all -line {^X\S+ .* sg13_lv_nmos w=0\.42u } $spice] \
        [regexp -all -line {^X\S+ .* sg13_lv_pmos w=0\.60u } $spice]
} -result {PASS 18 18 18 18}

# Run BODY with PATH emptied (a tool missing from the machine).
proc ::lvst::without_path {body} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::etest::root build tests lvs nopath]
    array unset ::auto_execs
    set code [catch {uplevel 1 $body} res opts]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return -options $opts $res
}

test lvs-1.7 {netgen missing from PATH fails the run} -body {
    set d [::lvst::dir nonetgen]
    ::lvst::without_path {
        eslice::lvs::run [file join $::lvst::base build dice_latch ext dice_latch_lvs.spice] \
            [file join $::lvst::base build dice_latch dice_latch.spice] dice_latch [file join $d run]
    }
} -returnCodes error -result {eslice: required tool 'netgen' is not on PATH}

test lvs-1.2 {a missing schematic netlist fails the netgen run} -body {
    set d [::lvst::dir nocdl]
    eslice::lvs::run [file join $::lvst::base build dice_latch ext dice_latch_lvs.spice] \
        [file join $d dice_latch.spice] dice_latch [file join $d run]
} -returnCodes error -match glob -result {lvs: no netlist *dice_latch.spice}

test lvs-1.3 {a missing layout netlist fails the run} -body {
    set d [::lvst::dir nolayout]
    eslice::lvs::run [file join $d dice_latch_lvs.spice] \
        [file join $::lvst::base build dice_latch dice_latch.spice] dice_latch [file join $d run]
} -returnCodes error -match glob -result {lvs: no netlist *dice_latch_lvs.spice}

test lvs-1.4 {an empty layout netlist fails the run (netgen writes no report)} -body {
    set d [::lvst::dir emptylayout]
    eslice::spit [file join $d dice_latch_lvs.spice] ""
    eslice::lvs::run [file join $d dice_latch_lvs.spice] \
        [file join $::lvst::base build dice_latch dice_latch.spice] dice_latch [file join $d run]
} -returnCodes error -match glob -result {lvs: no netgen report *}

test lvs-1.5 {a layout netlist cut in half (inside a device line, no .ends) fails: pins and devices do not match} -body {
    set d [::lvst::dir cutlayout]
    set src [eslice::slurp [file join $::lvst::base build dice_latch ext dice_latch_lvs.spice]]
    eslice::spit [file join $d dice_latch_lvs.spice] [string range $src 0 [expr {[string length $src] / 2}]]
    set r [eslice::lvs::run [file join $d dice_latch_lvs.spice] \
            [file join $::lvst::base build dice_latch dice_latch.spice] dice_latch [file join $d run]]
    list [dict get $r match] [dict get $r reason]
} -match glob -result {0 {pins do not match (* devices in the layout, 38 in the CDL)}}

# A folder holding only the named tools (links to them), for a PATH
# without the others.
proc ::lvst::toolbox {tag tools} {
    set d [::lvst::dir $tag]
    # with the tools every external run needs: its time bound (timeout)
    # and the freshness of the views (md5sum)
    foreach t [concat $tools timeout md5sum] {file link -symbolic [file join $d $t] [eslice::tool $t]}
    return $d
}

test lvs-1.8 {klayout missing from PATH fails the KLayout run, naming it} -body {
    set d [::lvst::dir noklayout]
    ::lvst::without_path {
        eslice::lvs::klayout_run [file join $::lvst::base build dice_latch dice_latch.gds] \
            [file join $::lvst::base build dice_latch dice_latch.cdl] dice_latch [file join $d run]
    }
} -returnCodes error -result {eslice: required tool 'klayout' is not on PATH}

test lvs-1.9 {7.2 with klayout missing: FAIL, the KLayout part cannot run, netgen's part still matches} -body {
    set d [::lvst::variant lvs_noklayout {}]
    set box [::lvst::toolbox box_netgen {netgen}]
    set r [::etest::magic $d [string map [list @BOX@ $box] {
        set ::env(PATH) {@BOX@}
        eslice::check dice_latch -only 7.2
    }]]
    set f [::lvst::figure [dict get $r out]]
    list [dict get $r code] [::etest::verdict [dict get $r out] 7.2] \
        [::lvst::part $f netgen] [::lvst::part $f klayout]
} -result {1 FAIL {netgen match, 38 devices} {klayout: cannot run: eslice: required tool 'klayout' is not on PATH}}

test lvs-1.10 {7.2 with netgen missing: FAIL, netgen's part cannot run, the KLayout part still matches} -body {
    set d [::lvst::variant lvs_nonetgen {}]
    set box [::lvst::toolbox box_klayout {klayout}]
    set r [::etest::magic $d [string map [list @BOX@ $box] {
        set ::env(PATH) {@BOX@}
        eslice::check dice_latch -only 7.2
    }]]
    set f [::lvst::figure [dict get $r out]]
    list [dict get $r code] [::etest::verdict [dict get $r out] 7.2] \
        [::lvst::part $f netgen] [::lvst::part $f klayout]
} -result {1 FAIL {netgen: cannot run: eslice: required tool 'netgen' is not on PATH} {klayout match, 1 circuit}}

test lvs-1.11 {7.2 with the GDS missing: FAIL; the KLayout part cannot run, and netgen's extraction, made from that GDS, is refused} -body {
    set d [::lvst::variant lvs_nogds {}]
    file delete [file join $d build dice_latch dice_latch.gds]
    set r [::etest::magic $d {eslice::check dice_latch -only 7.2}]
    set f [::lvst::figure [dict get $r out]]
    list [::etest::verdict [dict get $r out] 7.2] [::lvst::part $f netgen] [::lvst::part $f klayout]
} -match glob -result {FAIL {netgen: cannot run: the ext view of dice_latch is stale: its source build/dice_latch/dice_latch.gds is gone} {klayout: cannot run: lvs (KLayout): no GDS */dice_latch.gds}}

test lvs-1.12 {7.2 with the SPICE netlist missing: FAIL, netgen's part cannot run, the port check names it} -body {
    set d [::lvst::variant lvs_nospice {}]
    file delete [file join $d build dice_latch dice_latch.spice]
    set r [::etest::magic $d {eslice::check dice_latch -only 7.2}]
    set f [::lvst::figure [dict get $r out]]
    list [::etest::verdict [dict get $r out] 7.2] [::lvst::part $f netgen] [::lvst::part $f klayout] \
        [::lvst::part $f port]
} -result {FAIL {netgen: cannot run: the cdl view of dice_latch lacks its file build/dice_latch/dice_latch.spice} {klayout match, 1 circuit} {port order of the SPICE netlist: the cdl view of dice_latch lacks its file build/dice_latch/dice_latch.spice}}

# ---------------------------------------------------------------------------
# lvs-2: the report parser (fixtures made by netgen, see tests/cases/lvs/README)
# ---------------------------------------------------------------------------

test lvs-2.1 {a clean report: match, device and net counts from the JSON} -body {
    set r [eslice::lvs::parse [::lvst::case match.rpt] [::lvst::case match.json] dice_latch]
    list [dict get $r match] [dict get $r devices] [dict get $r nets]
} -result {1 38 23}

test lvs-2.2 {a property error (W 1.03 % off) is no match, and names the values} -body {
    set r [eslice::lvs::parse [::lvst::case properr.rpt] [::lvst::case properr.json] dice_latch]
    list [dict get $r match] [dict get $r reason]
} -result {0 {property errors (W or L beyond the setup's 1 % tolerance): w 3.031e-7 (layout sg13_lv_nmos:MN0) against 3e-7 (CDL sg13_lv_nmos:MN0)}}

test lvs-2.3 {a netlist mismatch is no match} -body {
    set r [eslice::lvs::parse [::lvst::case nomatch.rpt] [::lvst::case nomatch.json] dice_latch]
    list [dict get $r match] [dict get $r reason]
} -result {0 {netlists do not match}}

test lvs-2.4 {a pin mismatch is no match} -body {
    set r [eslice::lvs::parse [::lvst::case pinfail.rpt] [::lvst::case pinfail.json] dice_latch]
    list [dict get $r match] [dict get $r reason]
} -result {0 {pins do not match}}

test lvs-2.5 {"match uniquely" before the verdict's last lines does not pass} -body {
    # properr.rpt says "Netlists match uniquely with property errors." in
    # the cell section and "Circuits match uniquely." on its final line,
    # then "Property errors were found."
    set t [eslice::slurp [::lvst::case properr.rpt]]
    list [regexp -all {match uniquely} $t] \
        [dict get [eslice::lvs::parse [::lvst::case properr.rpt] [::lvst::case properr.json] dice_latch] match]
} -result {2 0}

test lvs-2.6 {a missing report fails} -body {
    set d [::lvst::dir norpt]
    eslice::lvs::parse [file join $d lvs.rpt] [::lvst::case match.json] dice_latch
} -returnCodes error -match glob -result {lvs: no netgen report *}

test lvs-2.7 {an empty report fails} -body {
    lassign [::lvst::report empty "\n\n"] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: empty netgen report *}

test lvs-2.8 {a report truncated before its final block fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set cut [string first "Final result:" $t]
    lassign [::lvst::report trunc1 [string range $t 0 [expr {$cut - 1}]]] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: netgen report * has no final result*}

test lvs-2.9 {a report truncated after "Circuits match uniquely." (its "." lost) fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set end [string first "Circuits match uniquely.\n" $t [string first "Final result:" $t]]
    lassign [::lvst::report trunc2 [string range $t 0 [expr {$end + 24}]]] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: the final result of * (truncated)}

test lvs-2.10 {a report truncated inside "Final result:" fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set at [string first "Final result:" $t]
    lassign [::lvst::report trunc3 [string range $t 0 [expr {$at + 9}]]] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: netgen report * has no final result*}

test lvs-2.11 {a garbled line in the final block fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Final result: Circuits match uniquely.\n" "Final result: Circuits match uniquely.\n\x01\xfeq%#\n"} $t]
    lassign [::lvst::report garbled1 $t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: unparsed line in the final result of *}

test lvs-2.12 {a misspelt verdict fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Final result: Circuits match uniquely." "Final result: Circuits match uniqeuly."} $t]
    lassign [::lvst::report garbled2 $t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: unparsed line in the final result of *}

test lvs-2.13 {two final results (two reports run together) fail} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    lassign [::lvst::report twice $t$t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: netgen report * has 2 final results}

test lvs-2.14 {a missing JSON report fails} -body {
    lassign [::lvst::report nojson [eslice::slurp [::lvst::case match.rpt]] ""] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: no netgen JSON report *}

test lvs-2.15 {a truncated JSON report fails} -body {
    lassign [::lvst::report cutjson [eslice::slurp [::lvst::case match.rpt]]] r j
    set t [eslice::slurp $j]
    eslice::spit $j [string range $t 0 [expr {[string length $t] / 2}]]
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: netgen JSON report * does not parse*}

test lvs-2.16 {a clean report whose JSON lists property errors fails} -body {
    lassign [::lvst::report mixed [eslice::slurp [::lvst::case match.rpt]] properr.json] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: * reads 'Circuits match uniquely' but * lists errors for dice_latch}

test lvs-2.17 {a report of another cell fails} -body {
    eslice::lvs::parse [::lvst::case match.rpt] [::lvst::case match.json] reg1x2
} -returnCodes error -match glob -result {lvs: netgen JSON report * holds 0 entries for reg1x2, not one}

test lvs-2.18 {an extra unconnected layout port: netgen's final result is clean, its body says "with port errors": no match; the port comparison fails too} -body {
    set r [eslice::lvs::parse [::lvst::case extrapin.rpt] [::lvst::case extrapin.json] dice_latch]
    list [dict get $r match] [dict get $r reason] [eslice::lvs::port_diff {D E Q VDD VSS EX} $::lvst::ports]
} -result {0 {pins do not match (the report's body says 'Netlists match uniquely with port errors.' for dice_latch under a clean final result)} {port 6: 'EX' against none}}

test lvs-2.19 {a report whose body says "Netlists do not match." under a clean final result (and a clean JSON) is no match} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Netlists match uniquely.\n" "Netlists do not match.\n"} $t]
    lassign [::lvst::report bodymismatch $t] r j
    set p [eslice::lvs::parse $r $j dice_latch]
    list [regexp -all -line {^Final result: Circuits match uniquely\.$} $t] [dict get $p match] [dict get $p reason]
} -result {1 0 {netlists do not match (the report's body says 'Netlists do not match.' for dice_latch under a clean final result)}}

test lvs-2.20 {a body whose compared cell has no verdict line (cut out) fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Netlists match uniquely.\n" ""} $t]
    lassign [::lvst::report bodycut $t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: the body of * holds 0 cell verdict(s) for 1 compared cell(s) (truncated or garbled)}

test lvs-2.21 {a cell verdict line of an unknown form fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Netlists match uniquely.\n" "Netlists match mostly.\n"} $t]
    lassign [::lvst::report bodyunknown $t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: unparsed cell verdict in the body of *: 'Netlists match mostly.'}

test lvs-2.22 {a body that compares no cell (no "Subcircuit summary:") fails} -body {
    set t [eslice::slurp [::lvst::case match.rpt]]
    set t [string map {"Subcircuit summary:\n" ""} $t]
    lassign [::lvst::report bodynosummary $t] r j
    eslice::lvs::parse $r $j dice_latch
} -returnCodes error -match glob -result {lvs: the body of * compares no cell*}

test lvs-2.23 {the hierarchical tile's real report (dice_latch, then reg1x2, each "Netlists match uniquely."): match} -body {
    set t [eslice::slurp [::lvst::case reg1x2_match.rpt]]
    set r [eslice::lvs::parse [::lvst::case reg1x2_match.rpt] [::lvst::case reg1x2_match.json] reg1x2]
    list [regexp -all -line {^Subcircuit summary:$} $t] [regexp -all -line {^Netlists match uniquely\.$} $t] \
        [dict get $r match] [dict get $r devices]
} -result {2 2 1 2}

test lvs-2.24 {the tile's report with its leaf's verdict made "Netlists do not match." under a clean final result: no match, naming the leaf} -body {
    set t [eslice::slurp [::lvst::case reg1x2_match.rpt]]
    set at [string first "Netlists match uniquely.\n" $t]
    set t [string replace $t $at [expr {$at + 23}] "Netlists do not match."]
    lassign [::lvst::report tilebody $t reg1x2_match.json] r j
    set p [eslice::lvs::parse $r $j reg1x2]
    list [dict get $p match] [dict get $p reason]
} -result {0 {netlists do not match (the report's body says 'Netlists do not match.' for dice_latch under a clean final result)}}

# ---------------------------------------------------------------------------
# lvs-3: .subckt ports and their order
# ---------------------------------------------------------------------------

test lvs-3.1 {ports of a .subckt line continued on a second line, parameters dropped} -body {
    eslice::lvs::subckt_ports [::lvst::case ports_cont.spice] dice_latch
} -result {D E Q VDD VSS}

test lvs-3.2 {two .subckt lines of the cell fail} -body {
    eslice::lvs::subckt_ports [::lvst::case ports_two.spice] dice_latch
} -returnCodes error -match glob -result {lvs: 2 .subckt dice_latch lines in *}

test lvs-3.3 {no .subckt line of the cell fails} -body {
    eslice::lvs::subckt_ports [::lvst::case ports_cont.spice] reg1x2
} -returnCodes error -match glob -result {lvs: no .subckt reg1x2 line in *}

test lvs-3.4 {equal port lists compare equal} -body {
    eslice::lvs::port_diff $::lvst::ports {D E Q VDD VSS}
} -result {}

test lvs-3.5 {two ports swapped differ, in both orders of the arguments} -body {
    list [eslice::lvs::port_diff {D E Q VDD VSS} {E D Q VDD VSS}] \
         [eslice::lvs::port_diff {E D Q VDD VSS} {D E Q VDD VSS}]
} -result {{port 1: 'D' against 'E'} {port 1: 'E' against 'D'}}

test lvs-3.6 {the last two ports swapped differ, in both orders} -body {
    list [eslice::lvs::port_diff {D E Q VDD VSS} {D E Q VSS VDD}] \
         [eslice::lvs::port_diff {D E Q VSS VDD} {D E Q VDD VSS}]
} -result {{port 4: 'VDD' against 'VSS'} {port 4: 'VSS' against 'VDD'}}

test lvs-3.7 {a port missing at the end differs, in both orders} -body {
    list [eslice::lvs::port_diff {D E Q VDD VSS} {D E Q VDD}] \
         [eslice::lvs::port_diff {D E Q VDD} {D E Q VDD VSS}]
} -result {{port 5: 'VSS' against none} {port 5: none against 'VSS'}}

# ---------------------------------------------------------------------------
# lvs-4: the CDL view
# ---------------------------------------------------------------------------

set ::lvst::sch [file join $::etest::root schematics dice_latch.sch]

test lvs-4.1 {the schematic exports at the default widths in both forms: 38 devices each (M cards in the CDL, X calls in the SPICE netlist), ports in order} -body {
    set t0 [eslice::clock_ms]
    set texts [eslice::views::cdl_export $::lvst::sch dice_latch {wn 0.30 wp 0.45} [::lvst::dir export1]]
    puts "lvs-4.1: [::lvst::seconds $t0] s"
    set out [list [lsort [dict keys $texts]]]
    foreach {ext card} {cdl M spice X} {
        set text [dict get $texts $ext]
        lappend out [regexp -all -line [string map [list @C@ $card] {^@C@\S+ .* sg13_lv_[np]mos w=\S+ l=0\.13u ng=1 m=1$}] $text] \
            [regexp -inline -line {^\.subckt .*$} $text] [regexp -inline -line {^\*\* sch_path: .*$} $text]
    }
    set out
} -result {{cdl spice} 38 {{.subckt dice_latch D E Q VDD VSS}} {{** sch_path: schematics/dice_latch.sch}} 38 {{.subckt dice_latch D E Q VDD VSS}} {{** sch_path: schematics/dice_latch.sch}}}

test lvs-4.2 {option widths reach both netlists: -wn 0.50 -wp 0.70} -body {
    set texts [eslice::views::cdl_export $::lvst::sch dice_latch {wn 0.50 wp 0.70} [::lvst::dir export2]]
    set c [dict get $texts cdl]
    set x [dict get $texts spice]
    list [regexp -inline -line {^MMN0 .*$} $c] [regexp -inline -line {^MMP3 .*$} $c] \
         [regexp -inline -line {^MMNQ .*$} $c] \
         [regexp -inline -line {^XMN0 .*$} $x] [regexp -inline -line {^XMP3 .*$} $x] \
         [regexp -inline -line {^XMNQ .*$} $x]
} -result {{{MMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1}} {{MMP3 X3 X2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1}} {{MMNQ Q X1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1}} {{XMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1}} {{XMP3 X3 X2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1}} {{XMNQ Q X1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1}}}

test lvs-4.3 {an option the schematic needs and the cell lacks fails} -body {
    eslice::views::cdl_export $::lvst::sch dice_latch {wn 0.30} [::lvst::dir export3]
} -returnCodes error -match glob -result {cdl: the schematic uses option 'wp'*}

test lvs-4.4 {a missing schematic fails} -body {
    set d [::lvst::dir export4]
    eslice::views::cdl_export [file join $d dice_latch.sch] dice_latch {wn 0.30 wp 0.45} [file join $d work]
} -returnCodes error -match glob -result {cdl: no schematic *}

test lvs-4.13 {xschem missing from PATH fails the export} -body {
    set d [::lvst::dir noxschem]
    ::lvst::without_path {
        eslice::views::cdl_export $::lvst::sch dice_latch {wn 0.30 wp 0.45} [file join $d work]
    }
} -returnCodes error -result {eslice: required tool 'xschem' is not on PATH}

test lvs-4.14 {a schematic cut in half (inside an instance's attributes): the view fails} -body {
    set d [::lvst::variant lvs_cutsch {}]
    set f [file join $d schematics dice_latch.sch]
    set t [eslice::slurp $f]
    eslice::spit $f [string range $t 0 [expr {[string length $t] / 2}]]
    set r [::etest::magic $d {
        eslice::views dice_latch -only cdl
        eslice::check dice_latch -only 7.2
    }]
    list [dict get $r code] [regexp {ESLICE-ERROR: eslice: xschem exited [1-9]} [dict get $r out]]
} -result {1 1}

test lvs-4.15 {a device lost from the schematic (MNQ; xschem still netlists it): 7.2 fails} -body {
    set d [::lvst::variant lvs_lostdev {}]
    set f [file join $d schematics dice_latch.sch]
    set t [eslice::slurp $f]
    if {![regexp {C \{sg13g2_pr/sg13_lv_nmos\.sym\} [^\n]*\{name=MNQ\n[^\}]*\}\n} $t inst]} {
        error "no instance MNQ in the schematic"
    }
    eslice::spit $f [string map [list $inst ""] $t]
    set r [::etest::magic $d {
        eslice::views dice_latch -only cdl
        eslice::check dice_latch -only 7.2
    }]
    set f [::lvst::figure [dict get $r out]]
    list [dict get $r code] [::etest::verdict [dict get $r out] 7.2] [::lvst::part $f netgen] [::lvst::part $f klayout]
} -match glob -result {1 FAIL {netgen: * (38 devices in the layout, 37 in the CDL)} {klayout: netlists do not match*}}

set ::lvst::good [join {
    {** sch_path: schematics/dice_latch.sch}
    {.subckt dice_latch D E Q VDD VSS}
    {*.PININFO D:I E:I Q:O VDD:B VSS:B}
    {XMP0 X0 X3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1}
    {XMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1}
    {.ends}
    {.end}
} \n]

test lvs-4.5 {a well-formed netlist passes the CDL checks} -body {
    eslice::views::cdl_verify $::lvst::good dice_latch $::lvst::ports 2 X
} -result 2

test lvs-4.6 {an empty netlist fails} -body {
    eslice::views::cdl_verify "" dice_latch $::lvst::ports 2 X
} -returnCodes error -result {cdl: no .subckt line for dice_latch}

test lvs-4.7 {ports out of order fail} -body {
    eslice::views::cdl_verify [string map {{D E Q VDD VSS} {D E Q VSS VDD}} $::lvst::good] dice_latch $::lvst::ports 2 X
} -returnCodes error -result {cdl: .subckt dice_latch has ports 'D E Q VSS VDD'; the port order must be 'D E Q VDD VSS'}

test lvs-4.8 {an unset width (xschem writes "w=?") fails} -body {
    eslice::views::cdl_verify [string map {w=0.30u w=?} $::lvst::good] dice_latch $::lvst::ports 2 X
} -returnCodes error -match glob -result {cdl: line 5 is not a kit MOS device card 'X...' with numeric w and l: XMN0*}

test lvs-4.9 {a device lost between schematic and netlist fails} -body {
    eslice::views::cdl_verify $::lvst::good dice_latch $::lvst::ports 3 X
} -returnCodes error -result {cdl: the netlist holds 2 devices, the schematic places 3}

test lvs-4.10 {a netlist without .ends fails} -body {
    eslice::views::cdl_verify [string map {.ends\n {}} $::lvst::good] dice_latch $::lvst::ports 2 X
} -returnCodes error -match glob -result {cdl: .end inside the .subckt*}

test lvs-4.11 {a .subckt of another name fails} -body {
    eslice::views::cdl_verify [string map {{.subckt dice_latch} {.subckt dice_dffr}} $::lvst::good] dice_latch $::lvst::ports 2 X
} -returnCodes error -result {cdl: the .subckt line names 'dice_dffr', not 'dice_latch'}

test lvs-4.12 {a device of another model fails} -body {
    eslice::views::cdl_verify [string map {sg13_lv_nmos sg13_hv_nmos} $::lvst::good] dice_latch $::lvst::ports 2 X
} -returnCodes error -match glob -result {cdl: line 5 uses model 'sg13_hv_nmos'*}

test lvs-4.16 {a well-formed CDL (M cards) passes the CDL checks of its form} -body {
    eslice::views::cdl_verify [regsub -all -line {^X} $::lvst::good M] dice_latch $::lvst::ports 2 M
} -result 2

test lvs-4.17 {an X call in a netlist of the M form fails, and an M card in the X form} -body {
    list [catch {eslice::views::cdl_verify $::lvst::good dice_latch $::lvst::ports 2 M} e1] $e1 \
        [catch {eslice::views::cdl_verify [regsub -all -line {^X} $::lvst::good M] dice_latch $::lvst::ports 2 X} e2] $e2
} -result {1 {cdl: line 4 is not a kit MOS device card 'M...' with numeric w and l: XMP0 X0 X3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1} 1 {cdl: line 4 is not a kit MOS device card 'X...' with numeric w and l: MMP0 X0 X3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1}}

test lvs-4.18 {the two forms of one schematic compare equal but for the card letter} -body {
    eslice::views::cdl_same [regsub -all -line {^X} $::lvst::good M] $::lvst::good dice_latch
} -result {}

test lvs-4.19 {two forms that differ in one width fail, naming the line} -body {
    eslice::views::cdl_same [regsub -all -line {^X} $::lvst::good M] \
        [string map {w=0.30u w=0.31u} $::lvst::good] dice_latch
} -returnCodes error -result {cdl: the CDL and the SPICE netlist of dice_latch differ at line 5: 'MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1' against 'MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1'}

test lvs-4.20 {two forms of which one lost its last line fail} -body {
    eslice::views::cdl_same [regsub -all -line {^X} $::lvst::good M] \
        [string map {.end\n {}} [string trimright $::lvst::good \n]\n] dice_latch
} -returnCodes error -result {cdl: the CDL and the SPICE netlist of dice_latch differ at line 7: '.end' against ''}

# ---------------------------------------------------------------------------
# lvs-5: F11, W and L at each setup's tolerance (schematic patches; both
# netlists carry the planted value)
# ---------------------------------------------------------------------------

# Each case: the patch, the verdict of 7.2, netgen's part, the KLayout part
# (glob patterns; the layout's device name is KLayout's own).
foreach {n patch want ng kl} {
    1 F11_netgen_w_above_past.patch   FAIL {netgen: property errors*}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.3031 (CDL MN0) in dice_latch}
    2 F11_netgen_w_above_inside.patch FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.303 (CDL MN0) in dice_latch}
    3 F11_netgen_w_below_past.patch   FAIL {netgen: property errors*}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.297 (CDL MN0) in dice_latch}
    4 F11_netgen_w_below_inside.patch FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.2971 (CDL MN0) in dice_latch}
    5 F11_netgen_l_above_past.patch   FAIL {netgen: property errors*}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1314 (CDL MP1) in dice_latch}
    6 F11_netgen_l_above_inside.patch FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1313 (CDL MP1) in dice_latch}
    7 F11_netgen_l_below_past.patch   FAIL {netgen: property errors*}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1287 (CDL MP1) in dice_latch}
    8 F11_netgen_l_below_inside.patch FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1288 (CDL MP1) in dice_latch}
    9  F11_klayout_w_above_past.patch   FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.3000004 (CDL MN0) in dice_latch}
    10 F11_klayout_w_above_inside.patch PASS {netgen match, 38 devices} {klayout match, 1 circuit}
    11 F11_klayout_w_below_past.patch   FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): W 0.3 (layout *) against 0.2999996 (CDL MN0) in dice_latch}
    12 F11_klayout_w_below_inside.patch PASS {netgen match, 38 devices} {klayout match, 1 circuit}
    13 F11_klayout_l_above_past.patch   FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1300002 (CDL MP1) in dice_latch}
    14 F11_klayout_l_above_inside.patch PASS {netgen match, 38 devices} {klayout match, 1 circuit}
    15 F11_klayout_l_below_past.patch   FAIL {netgen match, 38 devices}
        {klayout: property errors (W or L beyond the deck's tolerance): L 0.13 (layout *) against 0.1299998 (CDL MP1) in dice_latch}
    16 F11_klayout_l_below_inside.patch PASS {netgen match, 38 devices} {klayout match, 1 circuit}
} {
    test lvs-5.$n "$patch: 7.2 $want; netgen '$ng', KLayout '$kl'" -body {
        set t0 [eslice::clock_ms]
        set d [::lvst::variant lvs_f11_$n [list $patch]]
        set r [::etest::magic $d {
            eslice::views dice_latch -only cdl
            eslice::check dice_latch -only 7.2
        }]
        puts "lvs-5.$n: [::lvst::seconds $t0] s"
        set v [::etest::verdict [dict get $r out] 7.2]
        set f [::lvst::figure [dict get $r out]]
        # Each setup's own part, and the port order untouched.
        list $v [string match $ng [::lvst::part $f netgen]] [string match $kl [::lvst::part $f klayout]] \
            [::lvst::part $f port]
    } -result [list $want 1 1 [expr {$want eq "PASS" ? "ports D E Q VDD VSS" : ""}]]
}

# ---------------------------------------------------------------------------
# lvs-6: F12, two ports swapped
# ---------------------------------------------------------------------------

test lvs-6.1 {F12: D and E swapped on the CDL's .subckt line: run_lvs.py matches (pins by name), 7.2 fails on the port order} -body {
    set t0 [eslice::clock_ms]
    set d [::lvst::variant lvs_f12_cdl [list F12_cdl_ports_swapped.patch]]
    set r [::etest::magic $d {eslice::check dice_latch -only 7.2}]
    puts "lvs-6.1: [::lvst::seconds $t0] s"
    list [::etest::verdict [dict get $r out] 7.2] [::lvst::figure [dict get $r out]]
} -result {FAIL {netgen match, 38 devices; klayout match, 1 circuit; port order of the CDL is not the cell's (D E Q VDD VSS): port 1: 'E' against 'D'}}

test lvs-6.3 {F12: D and E swapped on the SPICE netlist's .subckt line: netgen matches (pins by name), 7.2 fails on the port order} -body {
    set d [::lvst::variant lvs_f12_spice [list F12_spice_ports_swapped.patch]]
    set r [::etest::magic $d {eslice::check dice_latch -only 7.2}]
    list [::etest::verdict [dict get $r out] 7.2] [::lvst::figure [dict get $r out]]
} -result {FAIL {netgen match, 38 devices; klayout match, 1 circuit; port order of the SPICE netlist is not the cell's (D E Q VDD VSS): port 1: 'E' against 'D'}}

test lvs-6.2 {F12: D and E swapped in the schematic's port numbers: the CDL view refuses} -body {
    set d [::lvst::variant lvs_f12_sch [list F12_sch_ports_swapped.patch]]
    set r [::etest::magic $d {eslice::views dice_latch -only cdl}]
    list [dict get $r code] [regexp {cdl: \.subckt dice_latch has ports 'E D Q VDD VSS'; the port order must be 'D E Q VDD VSS'} [dict get $r out]]
} -result {1 1}

# ---------------------------------------------------------------------------
# lvs-7: F2 and F6, patches to the layout code; the leaf is rebuilt
# ---------------------------------------------------------------------------

foreach {n patch} {
    1 F2_ring_link_cut.patch
    2 F6_gate_contact_removed.patch
} {
    test lvs-7.$n "$patch: the leaf rebuilt, 7.2 FAIL, each setup's part a mismatch" -body {
        set t0 [eslice::clock_ms]
        set d [::etest::copy lvs_layout_$n]
        ::etest::patch $d $patch
        set r [::etest::magic $d {
            eslice::leaf dice_latch
            eslice::views dice_latch -only {cdl ext}
            eslice::check dice_latch -only 7.2
        }]
        puts "lvs-7.$n: [::lvst::seconds $t0] s"
        set f [::lvst::figure [dict get $r out]]
        list [::etest::verdict [dict get $r out] 7.2] \
            [string match {netgen: netlists do not match*} [::lvst::part $f netgen]] \
            [string match {klayout: netlists do not match (dice_latch: devices *, nets *, pins * not matched)} \
                 [::lvst::part $f klayout]]
    } -result {FAIL 1 1}
}

# ---------------------------------------------------------------------------
# lvs-8: the KLayout verdict reader on the leaf's run (the sign-off's 7.2 of
# the default design, read in place, never written to): a missing,
# garbled or truncated .lvsdb, a summary that disagrees with it or has no
# Status line each fail; the real run reads as a match; errors in the
# report's log are no match
# ---------------------------------------------------------------------------

proc ::lvst::klrun {} {
    ::etest::signoff dice_latch
    return [file join $::etest::root build dice_latch check lvs klayout]
}

test lvs-8.1 {the leaf's real KLayout run reads as a match of one circuit pair, nothing unmatched} -body {
    set v [eslice::lvs::klayout_verdict [file join [::lvst::klrun] dice_latch.lvsdb] dice_latch \
               [file join [::lvst::klrun] run_lvs.out] [::lvst::dir kl-real]]
    list [dict get $v match] [dict get $v status] [dict get $v pairs] [dict get $v counts] [dict get $v devices]
} -result {1 PASS {{dice_latch DICE_LATCH Match}} {dice_latch {0 0 0}} {}}

test lvs-8.2 {a missing .lvsdb fails} -body {
    set d [::lvst::dir kl-missing]
    eslice::lvs::klayout_verdict [file join $d dice_latch.lvsdb] dice_latch [file join [::lvst::klrun] run_lvs.out] $d
} -returnCodes error -match glob -result {lvs (KLayout): no report */dice_latch.lvsdb}

test lvs-8.3 {a garbled .lvsdb fails (KLayout cannot read it)} -body {
    set d [::lvst::dir kl-garbled]
    eslice::spit [file join $d dice_latch.lvsdb] "#%lvsdb-klayout\nthis is not a report\n"
    eslice::lvs::klayout_verdict [file join $d dice_latch.lvsdb] dice_latch [file join [::lvst::klrun] run_lvs.out] $d
} -returnCodes error -match glob -result {eslice: python3* exited 2 (log */lvs_verdict.log)}

test lvs-8.4 {a .lvsdb cut to a third fails} -body {
    set d [::lvst::dir kl-cut]
    set t [eslice::slurp [file join [::lvst::klrun] dice_latch.lvsdb]]
    eslice::spit [file join $d dice_latch.lvsdb] [string range $t 0 [expr {[string length $t] / 3}]]
    eslice::lvs::klayout_verdict [file join $d dice_latch.lvsdb] dice_latch [file join [::lvst::klrun] run_lvs.out] $d
} -returnCodes error -match glob -result {eslice: python3* exited 2 (log */lvs_verdict.log)}

test lvs-8.5 {a summary that says FAIL over a matching .lvsdb fails} -body {
    set d [::lvst::dir kl-disagree]
    set log [eslice::slurp [file join [::lvst::klrun] run_lvs.out]]
    regsub {\|\s*Status\s*\|\s*PASS\s*\|} $log {| Status | FAIL |} log
    eslice::spit [file join $d run_lvs.out] $log
    eslice::lvs::klayout_verdict [file join [::lvst::klrun] dice_latch.lvsdb] dice_latch [file join $d run_lvs.out] $d
} -returnCodes error -result {lvs (KLayout): the .lvsdb says MATCH but run_lvs.py says FAIL}

test lvs-8.6 {a summary without its Status line fails} -body {
    set d [::lvst::dir kl-nostatus]
    set log [eslice::slurp [file join [::lvst::klrun] run_lvs.out]]
    regsub -all -line {^.*\|\s*Status\s*\|.*$} $log {} log
    eslice::spit [file join $d run_lvs.out] $log
    eslice::lvs::klayout_verdict [file join [::lvst::klrun] dice_latch.lvsdb] dice_latch [file join $d run_lvs.out] $d
} -returnCodes error -match glob -result {lvs (KLayout): run_lvs.py printed no single Status line (*)}

test lvs-8.8 {a report whose pair matched but whose log holds the deck's port-check errors (as F7 gives), with run_lvs.py's FAIL: no match, naming them} -body {
    set d [::lvst::dir kl-portlog]
    set t [eslice::slurp [file join [::lvst::klrun] dice_latch.lvsdb]]
    set entry " X(dice_latch DICE_LATCH 1\n  L(\n   M(E B('Port mismatch \\'D\\' vs. \\'E\\''))\n  )\n"
    set pair "\n X(dice_latch DICE_LATCH 1\n"
    set at [string first $pair $t]
    if {$at < 0} {error "no circuit pair line in the report"}
    set t [string replace $t $at [expr {$at + [string length $pair] - 1}] "\n$entry"]
    eslice::spit [file join $d dice_latch.lvsdb] $t
    set log [eslice::slurp [file join [::lvst::klrun] run_lvs.out]]
    regsub {\|\s*Status\s*\|\s*PASS\s*\|} $log {| Status | FAIL |} log
    eslice::spit [file join $d run_lvs.out] $log
    set v [eslice::lvs::klayout_verdict [file join $d dice_latch.lvsdb] dice_latch [file join $d run_lvs.out] $d]
    list [dict get $v match] [dict get $v pairs] [dict get $v logs] [dict get $v reason]
} -result {0 {{dice_latch DICE_LATCH Match}} {{dice_latch E {Port mismatch 'D' vs. 'E'}}} {every circuit matched, but the report's log holds errors (dice_latch: Port mismatch 'D' vs. 'E')}}

test lvs-8.7 {the report of another top cell fails (the top is not among the pairs)} -body {
    set v [eslice::lvs::klayout_verdict [file join [::lvst::klrun] dice_latch.lvsdb] reg1x2 \
               [file join [::lvst::klrun] run_lvs.out] [::lvst::dir kl-other]]
} -returnCodes error -result {lvs (KLayout): the .lvsdb says MISMATCH but run_lvs.py says PASS}

cleanupTests
