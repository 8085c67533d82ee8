# Check 7.11: the tile as a hard macro in the OpenROAD block (eslice
# specification, sections 7 and 9).
#
#   block-1.*  the block built (eslice::block::build, when build/block/ is
#              missing or older than its inputs) and its five checks run:
#              block-sdc, block-drc, block-lvs, block-sta-typ, block-sta-slow
#   block-2.*  the SDC, derates, limits and corner-to-Liberty/RC pairs in
#              use, read by this file's own code against section 9 (its own
#              copy of the values); SDC and configuration faults (patches
#              B1 to B5 applied to copies) fail block-sdc
#   block-3.*  STA: a missing or garbled SPEF or Liberty fails; a violation
#              at one corner only (typ only, slow only), for each term of
#              the verdict (setup, hold, slew, capacitance, fanout), just
#              past the limit, fails that corner and the gate while the
#              other corner passes, and the same plant just inside passes;
#              planted inputs are copies of the kit's Liberty with one
#              constraint shifted or one pin limit set (the kit's or the
#              macro's Liberty, whichever holds the pin nearest its limit)
#   block-4.*  the worst-slack selection on unequal inputs in both orders,
#              and the log parser failing closed
#   block-5.*  LVS: a missing, garbled or truncated report, a report whose
#              verdict disagrees with run_lvs.py's, and one wrong net in
#              the CDL (patch B6) fail
#   block-6.*  DRC: a report with one error fails, a clean one passes
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::blockt {
    variable root $::etest::root
    variable cases [file join $::etest::root tests cases block]
    variable scratch [file join $::etest::root build tests block]
    variable macro reg1x2
    # The tile's views, written by the tile build.
    variable macrodir [file join $::etest::root build reg1x2]
    # eslice specification, section 9, as this file reads it.
    variable spec {
        period 10.0 uncertainty 0.10 input_delay 2.0 output_delay 2.0
        input_transition 0.10 load 0.010 derate_late 1.05 derate_early 0.95
        max_transition 1.00 max_capacitance 0.30 max_fanout 8
    }
    variable kitlibs {
        typ  sg13g2_stdcell_typ_1p20V_25C
        slow sg13g2_stdcell_slow_1p08V_125C
    }
    variable maclibs {typ typ_1p20V_25C slow slow_1p08V_125C}
}

# A fresh scratch folder.
proc ::blockt::dir {tag} {
    variable scratch
    set d [file join $scratch $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

# The block: from the tile's own views (build/reg1x2/, the default
# design), ::etest::build_block builds the design and the block once per
# test run.  From another folder of views (MACRODIR set to it), the block
# is built from them when build/block/cell.dict is missing, names another
# folder, or is older than any input (flow/block/*, the views).
proc ::blockt::ensure {} {
    variable root
    variable macro
    variable macrodir
    if {[file normalize $macrodir] eq [file normalize [file join $root build $macro]]} {
        ::etest::build_block
        return
    }
    set dict [file join $root build block cell.dict]
    set need 0
    if {![file exists $dict]} {
        set need 1
    } else {
        set d [string trim [eslice::slurp $dict]]
        if {![dict exists $d macro_dir]
            || [file normalize [dict get $d macro_dir]] ne [file normalize $macrodir]} {set need 1}
        set t [file mtime $dict]
        set inputs [glob -nocomplain -directory [file join $root flow block] *]
        lappend inputs {*}[glob -nocomplain -directory $macrodir $macro.* ${macro}_*.lib]
        lappend inputs [file join $root scripts block_cdl.tcl]
        foreach f $inputs {if {[file mtime $f] > $t} {set need 1}}
    }
    if {$need} {eslice::block::build $macro $macrodir}
}

# The block's description, its files named by absolute paths (so that a
# planted copy of it, kept elsewhere, still names them).
proc ::blockt::desc {} {
    set d [string trim [eslice::slurp [file join $::blockt::root build block cell.dict]]]
    foreach k {gds cdl netlist spef} {
        dict set d $k [eslice::block::path block [dict get $d $k]]
    }
    return $d
}

# The STA log of the block at CORNER (run by block-1.1, or here).
proc ::blockt::base_log {corner} {
    variable root
    set log [file join $root build block check sta-$corner sta.log]
    if {![file exists $log]} {eslice::block::sta block [::blockt::desc] $corner}
    return [eslice::slurp $log]
}

# A planted cell: DESC written as build/tests/block/NAME/cell.dict, so
# that eslice::check finds it.  Returns the cell name.
proc ::blockt::plant_cell {name desc} {
    set d [::blockt::dir $name]
    eslice::spit [file join $d cell.dict] $desc\n
    return tests/block/$name
}

# Run the two STA checks through eslice::check on DESC; returns
# {error-raised typ-verdict slow-verdict text}.
proc ::blockt::gate {name desc} {
    set cell [::blockt::plant_cell $name $desc]
    set code [catch {eslice::check $cell -only {block-sta-typ block-sta-slow}} out]
    set text [eslice::slurp [file join $::blockt::root build $cell check.rpt]]
    return [list $code [::blockt::verdict_of $text block-sta-typ] \
                [::blockt::verdict_of $text block-sta-slow] $text]
}

proc ::blockt::verdict_of {text name} {
    foreach l [split $text \n] {
        if {[regexp "^7\\.11\\s+$name\\s+\\S+\\s+(PASS|FAIL)" $l -> v]} {return $v}
    }
    return ""
}

# ---------------------------------------------------------------------------
# Liberty plants: a copy of the kit's Liberty with one value changed.
# ---------------------------------------------------------------------------

# The group "KIND (NAME) {" at or after START, before END: {open close}
# (the indices of its brace and of the matching one).
proc ::blockt::lib_group {text kind name start end} {
    set q [string map {[ \\[ ] \\] ( \\( ) \\) . \\. $ \\$} $name]
    set re "(?:^|\[\\s\{;\])${kind}\\s*\\(\\s*\"?${q}\"?\\s*\\)\\s*\\\{"
    if {![regexp -start $start -indices $re $text m]} {error "liberty: no $kind ($name)"}
    set open [lindex $m 1]
    if {$open > $end} {error "liberty: no $kind ($name) in its parent group"}
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} {
            incr depth
        } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} {return [list $open $i]}
        }
    }
    error "liberty: unbalanced $kind ($name)"
}

proc ::blockt::lib_pin {text cell pin} {
    lassign [::blockt::lib_group $text cell $cell 0 [string length $text]] co cc
    return [::blockt::lib_group $text pin $pin $co $cc]
}

# Set (or add) the attribute ATTR of CELL/PIN, among the pin's own lines
# (before its first subgroup).
proc ::blockt::lib_set_attr {text cell pin attr value} {
    lassign [::blockt::lib_pin $text $cell $pin] po pc
    set body [string range $text $po $pc]
    set first [string first "\{" $body 1]
    set head [string range $body 0 [expr {$first < 0 ? "end" : $first - 1}]]
    set tail [expr {$first < 0 ? "" : [string range $body $first end]}]
    set n [regsub -line "^(\\s*)${attr}\\s*:\\s*\[^;\]*;" $head "\\1${attr} : ${value};" head]
    if {$n == 0} {
        set n [regsub -line "^(\\s*)direction\\s*:\\s*(\[^;\]*);" $head "\\0\n      ${attr} : ${value};" head]
    }
    if {$n != 1} {error "liberty: cannot set $attr of $cell/$pin"}
    return [string replace $text $po $pc "$head$tail"]
}

# Add DELTA to every value of the tables of CELL/PIN's timing groups of
# TYPE (setup_rising, hold_rising, ...).
proc ::blockt::lib_shift {text cell pin type delta} {
    lassign [::blockt::lib_pin $text $cell $pin] po pc
    set body [string range $text $po $pc]
    set out ""
    set pos 0
    set hits 0
    while {[regexp -start $pos -indices {timing\s*\(\s*\)\s*\{} $body m]} {
        lassign [::blockt::lib_group $body timing "" [expr {[lindex $m 0] - 1}] [string length $body]] to tc
        set tb [string range $body $to $tc]
        append out [string range $body $pos [expr {$to - 1}]]
        if {[regexp "timing_type\\s*:\\s*\"?${type}\"?\\s*;" $tb]} {
            set new ""
            set p 0
            while {[regexp -start $p -indices {values\s*\(([^)]*)\)} $tb vm inner]} {
                lassign $inner a b
                append new [string range $tb $p [expr {$a - 1}]]
                set vals [string range $tb $a $b]
                set nv ""
                set q 0
                while {[regexp -start $q -indices -- {-?\d+(\.\d+)?(e-?\d+)?} $vals nm]} {
                    lassign $nm x y
                    append nv [string range $vals $q [expr {$x - 1}]]
                    append nv [format %.6g [expr {[string range $vals $x $y] + $delta}]]
                    set q [expr {$y + 1}]
                }
                append nv [string range $vals $q end]
                append new $nv
                set p [expr {$b + 1}]
                incr hits
            }
            append new [string range $tb $p end]
            set tb $new
        }
        append out $tb
        set pos [expr {$tc + 1}]
    }
    append out [string range $body $pos end]
    if {$hits == 0} {error "liberty: no $type table in $cell/$pin"}
    return [string replace $text $po $pc $out]
}

# The block's description with the Liberty file of CORNER that holds CELL
# (the kit's or the macro's) replaced by a copy edited by SCRIPT (a command
# prefix called with the text); every other file, and the other corner,
# stay as they are.
proc ::blockt::plant_lib {tag corner cell script} {
    set desc [::blockt::desc]
    set libs [dict get $desc corners $corner libs]
    set hit {}
    set i 0
    foreach f $libs {
        if {[regexp "(^|\\s)cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" [eslice::slurp $f]]} {lappend hit $i}
        incr i
    }
    if {[llength $hit] != 1} {error "plant: $cell is in [llength $hit] Liberty files of $corner"}
    set old [lindex $libs $hit]
    set d [::blockt::dir plant-$tag]
    set new [file join $d [file tail $old]]
    eslice::spit $new [{*}$script [eslice::slurp $old]]
    dict set desc corners $corner libs [lreplace $libs $hit $hit $new]
    return $desc
}

# The figures of the block at CORNER that the plants start from.
proc ::blockt::base {corner} {
    return [eslice::block::sta_parse [::blockt::base_log $corner]]
}

# The least slack of the end points of cell CELL, pin PIN, in SECTION.
proc ::blockt::least {p section cell pin} {
    set l {}
    foreach e [dict get $p $section] {
        if {[dict get $e cell] eq $cell && [string match */$pin [dict get $e endpoint]]} {
            lappend l [dict get $e slack]
        }
    }
    if {![llength $l]} {error "plant: no $section end point on $cell/$pin"}
    return [tcl::mathfunc::min {*}$l]
}

# One plant of TERM at CORNER, SIDE past or inside: returns the edited
# description.  Setup and hold shift the kit flip-flop's D constraint by
# the least slack of its D end points plus or minus 5 ps; slew,
# capacitance and fanout set the Liberty limit of the pin nearest its
# limit (in the kit's or the macro's Liberty) just below or above its
# value (1 ps, 0.5 fF, one load).
proc ::blockt::plant {term corner side} {
    set p [::blockt::base $corner]
    set s [expr {$side eq "past" ? 1 : -1}]
    set ff sg13g2_dfrbpq_1
    switch -- $term {
        setup - hold {
            set sec [expr {$term eq "setup" ? "endpoints_max" : "endpoints_min"}]
            set w [::blockt::least $p $sec $ff D]
            set delta [expr {$w + $s * 0.005}]
            return [::blockt::plant_lib $term-$corner-$side $corner $ff \
                        [list ::blockt::lib_shift_cmd $ff D ${term}_rising $delta]]
        }
        slew - capacitance - fanout {
            set lim [dict get $p limits $term]
            set pin [dict get $lim pin]
            set inst [join [lrange [split $pin /] 0 end-1] /]
            set pn [lindex [split $pin /] end]
            set cell [dict get $p cells $inst]
            set v [dict get $lim value]
            switch -- $term {
                slew        {set attr max_transition;  set new [format %.4f [expr {$v - $s * 0.001}]]}
                capacitance {set attr max_capacitance; set new [format %.5f [expr {$v - $s * 0.0005}]]}
                fanout      {set attr max_fanout;      set new [expr {$side eq "past" ? int($v) - 1 : int($v)}]}
            }
            return [::blockt::plant_lib $term-$corner-$side $corner $cell \
                        [list ::blockt::lib_set_attr_cmd $cell $pn $attr $new]]
        }
    }
    error "plant: no term $term"
}

proc ::blockt::lib_shift_cmd {cell pin type delta text} {
    return [::blockt::lib_shift $text $cell $pin $type $delta]
}
proc ::blockt::lib_set_attr_cmd {cell pin attr value text} {
    return [::blockt::lib_set_attr $text $cell $pin $attr $value]
}

# ---------------------------------------------------------------------------
# Planted OpenSTA logs (the parser alone): endpoints as {name cell slack}.
# ---------------------------------------------------------------------------

proc ::blockt::rows {eps kind} {
    set out ""
    foreach e $eps {
        lassign $e name cell slack
        set req 5.0000
        set act [expr {$kind eq "max" ? $req - $slack : $req + $slack}]
        set tag [expr {$slack >= 0 ? "MET" : "VIOLATED"}]
        append out [format "%s (%s) %12.4f %9.4f %9.4f (%s)\n" $name $cell $req $act $slack $tag]
    }
    return $out
}

proc ::blockt::log {max min args} {
    set o [dict merge [dict create corner typ worst_max "" worst_min "" violators "No paths found." \
                           extra "" end 1 slewslack 0.8000] $args]
    set wmax [format %.4f [expr {[dict get $o worst_max] ne "" ? [dict get $o worst_max]
                                 : [tcl::mathfunc::min {*}[lmap e $max {lindex $e 2}]]}]]
    set wmin [format %.4f [expr {[dict get $o worst_min] ne "" ? [dict get $o worst_min]
                                 : [tcl::mathfunc::min {*}[lmap e $min {lindex $e 2}]]}]]
    set hdr "                                      Required    Actual\nEndpoint                                 Delay     Delay     Slack\n------------------------------------------------------------------\n"
    set t "OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.\n\n"
    append t "@@ESLICE section inputs\n@@ESLICE corner [dict get $o corner]\n@@ESLICE input /kit/a.lib\n"
    append t "@@ESLICE section read\n@@ESLICE section units\n time 1ns\n capacitance 1pF\n"
    append t "@@ESLICE section ports\n@@ESLICE port CLK input\n@@ESLICE section cells\n@@ESLICE cell u1 c1\n"
    append t "@@ESLICE section annotation\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    append t "@@ESLICE section check_setup\n"
    append t "@@ESLICE section endpoints_max\nmax_delay/setup group CLK\n\n$hdr[::blockt::rows $max max]\n"
    append t "@@ESLICE section endpoints_min\nmin_delay/hold group CLK\n\n$hdr[::blockt::rows $min min]\n"
    append t "@@ESLICE section worst_max\nworst slack max $wmax\n@@ESLICE section worst_min\nworst slack min $wmin\n"
    append t "@@ESLICE section violators\nGroup                                    Slack\n----------------------------------------------\n[dict get $o violators]\n\n"
    append t "@@ESLICE section limits\nmax slew\n\nPin                                      Limit      Slew     Slack\n------------------------------------------------------------------\n"
    set ss [dict get $o slewslack]
    append t [format "u1/A %20.4f %9.4f %9.4f (%s)\n\n" 1.0 [expr {1.0 - $ss}] $ss [expr {$ss >= 0 ? "MET" : "VIOLATED"}]]
    append t "max fanout\n\nPin                                   Limit Fanout  Slack\n---------------------------------------------------------\nu1/X                                      8      6      2 (MET)\n\n"
    append t "max capacitance\n\nPin                                      Limit       Cap     Slack\n------------------------------------------------------------------\nu1/X                                0.3000    0.0449    0.2551 (MET)\n\n"
    append t [dict get $o extra]
    if {[dict get $o end]} {append t "@@ESLICE section end\n"}
    return $t
}

# ===========================================================================
# block-1: the block and its checks
# ===========================================================================

test block-1.1 {the block builds and passes every check of 7.11 (read from the sign-off)} -body {
    ::blockt::ensure
    set s [::etest::signoff block]
    set text [dict get $s report]
    puts $text
    list [dict get $s code] [lmap n {block-sdc block-drc block-lvs block-sta-typ block-sta-slow} {::blockt::verdict_of $text $n}]
} -result {0 {PASS PASS PASS PASS PASS}}

test block-1.2 {the block's outputs are where eslice::check finds them, kind block} -body {
    set d [::blockt::desc]
    set out [list [dict get $d kind]]
    foreach f {block.gds block.cdl block.v block.spef} {
        lappend out [expr {[file size [file join $::blockt::root build block $f]] > 0}]
    }
    set out
} -result {block 1 1 1 1}

test block-1.3 {the LVS netlist holds fillers, the macro and the kit's cells, and no decap} -body {
    set t [eslice::slurp [file join $::blockt::root build block block.cdl]]
    list [expr {[regexp -all -line {^X\S+ VDD VSS sg13g2_fill_[12]$} $t] > 0}] \
        [regexp -nocase -line {^\.subckt reg1x2 } $t] \
        [regexp -nocase -line {^\.subckt sg13g2_dfrbpq_1 } $t] \
        [regexp -line {^X\S+ .* sg13g2_decap_\d+$} $t]
} -result {1 1 1 0}

# ===========================================================================
# block-2: SDC and corners in use against section 9 (this file's reading)
# ===========================================================================

# The SDC as OpenSTA held it at CORNER (write_sdc of the check's run).
proc ::blockt::in_use {corner} {
    ::blockt::base_log $corner
    return [eslice::slurp [file join $::blockt::root build block check sta-$corner in_use.sdc]]
}

proc ::blockt::num_eq {a b} {expr {abs($a - $b) < 1e-9}}

# This file's own reading of OpenSTA's write_sdc output: a list of
# differences from section 9.
proc ::blockt::sdc_diffs {text ports} {
    variable spec
    set d {}
    set seen {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string match #* $l]} continue
        regexp {^(\S+)} $l -> cmd
        dict incr seen $cmd
        switch -- $cmd {
            current_design {if {[lindex $l 1] ne "eslice_block"} {lappend d "design [lindex $l 1]"}}
            create_clock {
                if {![regexp {^create_clock -name CLK -period (\S+) \[get_ports \{CLK\}\]$} $l -> v]
                    || ![::blockt::num_eq $v [dict get $spec period]]} {lappend d $l}
            }
            set_clock_uncertainty {
                if {![regexp {^set_clock_uncertainty (\S+) CLK$} $l -> v]
                    || ![::blockt::num_eq $v [dict get $spec uncertainty]]} {lappend d $l}
            }
            set_propagated_clock {}
            set_input_delay - set_output_delay {
                if {![regexp {^set_(input|output)_delay (\S+) -clock \[get_clocks \{CLK\}\] -add_delay \[get_ports \{(\S+)\}\]$} $l -> io v p]
                    || ![::blockt::num_eq $v [dict get $spec ${io}_delay]]} {lappend d $l; continue}
                dict lappend got ${io}_delay $p
            }
            set_load {
                if {![regexp {^set_load -pin_load (\S+) \[get_ports \{(\S+)\}\]$} $l -> v p]
                    || ![::blockt::num_eq $v [dict get $spec load]]} {lappend d $l; continue}
                dict lappend got load $p
            }
            set_input_transition {
                if {![regexp {^set_input_transition (\S+) \[get_ports \{(\S+)\}\]$} $l -> v p]
                    || ![::blockt::num_eq $v [dict get $spec input_transition]]} {lappend d $l; continue}
                dict lappend got input_transition $p
            }
            set_timing_derate {
                if {![regexp {^set_timing_derate -(early|late) (\S+)$} $l -> el v]
                    || ![::blockt::num_eq $v [dict get $spec derate_$el]]} {lappend d $l; continue}
                dict set got derate_$el 1
            }
            set_max_transition - set_max_capacitance - set_max_fanout {
                if {![regexp {^set_(max_\w+) (\S+) \[current_design\]$} $l -> k v]
                    || ![::blockt::num_eq $v [dict get $spec $k]]} {lappend d $l; continue}
                dict set got $k 1
            }
            default {lappend d "not in section 9: $l"}
        }
    }
    set ins [lsort [lmap {p dir} $ports {expr {$dir eq "input" ? $p : [continue]}}]]
    set outs [lsort [lmap {p dir} $ports {expr {$dir eq "output" ? $p : [continue]}}]]
    set insnc [lsort [lmap p $ins {expr {$p eq "CLK" ? [continue] : $p}}]]
    foreach {k want} [list input_delay $insnc output_delay $outs load $outs input_transition $ins] {
        set have [expr {[info exists got] && [dict exists $got $k] ? [lsort [dict get $got $k]] : {}}]
        if {$have ne $want} {lappend d "$k on {$have}, not {$want}"}
    }
    foreach k {derate_early derate_late max_transition max_capacitance max_fanout} {
        if {!([info exists got] && [dict exists $got $k])} {lappend d "no $k"}
    }
    return $d
}

test block-2.1 {the SDC in use at each corner (OpenSTA's own copy) is section 9's} -body {
    set ports [eslice::block::design_ports]
    lmap c {typ slow} {::blockt::sdc_diffs [::blockt::in_use $c] $ports}
} -result {{} {}}

test block-2.2 {the SDC file that the flow's configuration names is flow/block/block.sdc} -body {
    set d [::blockt::desc]
    set f [dict get $d make SDC_FILE]
    expr {[file normalize $f] eq [file normalize [file join $::blockt::root flow block block.sdc]]}
} -result 1

test block-2.3 {each corner pairs the kit's Liberty of section 9 with the macro's, one RC set} -body {
    set d [::blockt::desc]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set mdir $::blockt::macrodir
    set out {}
    foreach c {typ slow} {
        set want [list [file join $kit [dict get $::blockt::kitlibs $c].lib] \
                      [file join $mdir $::blockt::macro\_[dict get $::blockt::maclibs $c].lib]]
        set made [dict get $d make [string toupper $c]_LIB_FILES]
        # What OpenSTA read at that corner, from its log.
        set read {}
        foreach l [split [::blockt::base_log $c] \n] {
            if {[regexp {^@@ESLICE input (.*\.lib)$} $l -> f]} {lappend read $f}
        }
        lappend out [expr {[lmap f $made {file normalize $f}] eq [lmap f $want {file normalize $f}]}] \
            [expr {[lmap f $read {file normalize $f}] eq [lmap f $want {file normalize $f}]}]
    }
    set rcx [dict get $d make RCX_RULES]
    lappend out [dict get $d make CORNERS] \
        [expr {[file normalize $rcx] eq [file normalize [file join [dict get $d make PLATFORM_DIR] rcx_patterns.rules]]}]
    # One SPEF for both corners.
    set spefs {}
    foreach c {typ slow} {
        foreach l [split [::blockt::base_log $c] \n] {
            if {[regexp {^@@ESLICE input (.*\.spef)$} $l -> f]} {lappend spefs $f}
        }
    }
    lappend out [llength $spefs] [expr {[lindex $spefs 0] eq [lindex $spefs 1]}]
} -result {1 1 1 1 {typ slow} 1 2 1}

test block-2.4 {the STA verdicts say that the kit ships no worst-case RC} -body {
    set text [eslice::slurp [file join $::blockt::root build block check.rpt]]
    regexp -all {no worst-case RC} $text
} -result 3

# A copy of the repository with PATCH applied; block-sdc run in it.
proc ::blockt::sdc_fault {tag patch} {
    set d [::etest::copy $tag]
    ::etest::patch $d $patch
    file mkdir [file join $d build block]
    file copy [file join $::blockt::root build block cell.dict] [file join $d build block cell.dict]
    set r [::etest::magic $d {
        catch {eslice::check block -only block-sdc} e
        puts $e
    }]
    return [list [dict get $r code] [::etest::verdict [dict get $r out] 7.11] \
                [regexp -inline {FAIL .*} [dict get $r out]]]
}

test block-2.5 {B1: clock period 10.5 ns fails block-sdc} -body {
    lassign [::blockt::sdc_fault block_b1 B1_sdc_period.patch] code v why
    list $code $v [string match {*period 10.5, not 10.0 ns*} $why]
} -result {0 FAIL 1}

test block-2.6 {B2: late derate 1.04 fails block-sdc} -body {
    lassign [::blockt::sdc_fault block_b2 B2_sdc_derate_late.patch] code v why
    list $code $v [string match {*late timing derate 1.04*not 1.05*} $why]
} -result {0 FAIL 1}

test block-2.7 {B3: max fanout 9 fails block-sdc} -body {
    lassign [::blockt::sdc_fault block_b3 B3_sdc_max_fanout.patch] code v why
    list $code $v [string match {*max_fanout 9*not 8*} $why]
} -result {0 FAIL 1}

test block-2.8 {B4: a false path (not in section 9) fails block-sdc} -body {
    lassign [::blockt::sdc_fault block_b4 B4_sdc_false_path.patch] code v why
    list $code $v [string match {*set_false_path is not one of the eslice specification*} $why]
} -result {0 FAIL 1}

test block-2.9 {B5: the slow corner paired with the macro's typ Liberty fails block-sdc} -body {
    lassign [::blockt::sdc_fault block_b5 B5_config_slow_lib.patch] code v why
    list $code $v [string match {*slow Liberty files are*reg1x2_typ_1p20V_25C.lib*} $why]
} -result {0 FAIL 1}

test block-2.10 {the product's SDC reader and this file's agree on the flow's SDC} -body {
    set ports [eslice::block::design_ports]
    set m [eslice::block::sdc_model [file join $::blockt::root flow block block.sdc] $ports]
    list [eslice::block::sdc_compare $m $ports] [dict get $m clocks CLK period] \
        [dict get $m derate late cell_delay data rise] [dict get $m max_fanout eslice_block]
} -result {{} 10.0 1.05 8.0}

# ===========================================================================
# block-3: STA inputs and single-corner violations
# ===========================================================================

test block-3.1 {a missing SPEF fails STA} -body {
    set desc [::blockt::desc]
    dict set desc spef [file join [::blockt::dir nospef-in] block.spef]
    list [catch {eslice::block::sta tests/block/nospef $desc typ} e] [string match {*no SPEF*} $e]
} -result {1 1}

test block-3.2 {a missing Liberty fails STA at its corner} -body {
    set desc [::blockt::desc]
    set libs [dict get $desc corners typ libs]
    dict set desc corners typ libs [lreplace $libs 1 1 [file join [::blockt::dir nolib-in] reg1x2_typ_1p20V_25C.lib]]
    lassign [::blockt::gate nolib $desc] code typ slow text
    list $code $typ $slow [string match {*cannot run: STA: no Liberty*} $text]
} -result {1 FAIL PASS 1}

test block-3.3 {a truncated Liberty fails STA} -body {
    set desc [::blockt::desc]
    set libs [dict get $desc corners slow libs]
    set f [file join [::blockt::dir cutlib-in] reg1x2_slow_1p08V_125C.lib]
    set t [eslice::slurp [lindex $libs 1]]
    eslice::spit $f [string range $t 0 [expr {[string length $t] / 2}]]
    dict set desc corners slow libs [lreplace $libs 1 1 $f]
    lassign [::blockt::gate cutlib $desc] code typ slow text
    list $code $typ $slow [file exists $f] [string match {*no Liberty*} $text]
} -result {1 PASS FAIL 1 0}

test block-3.4 {a truncated SPEF fails STA} -body {
    set desc [::blockt::desc]
    set f [file join [::blockt::dir cutspef-in] block.spef]
    set t [eslice::slurp [eslice::block::path block [dict get $desc spef]]]
    eslice::spit $f [string range $t 0 [expr {[string length $t] / 2}]]
    dict set desc spef $f
    lassign [::blockt::gate cutspef $desc] code typ slow text
    list $code $typ $slow [file exists $f] [string match {*no SPEF*} $text]
} -result {1 FAIL FAIL 1 0}

test block-3.5 {an SPEF without one net's parasitics fails STA (a driver left unannotated)} -body {
    set desc [::blockt::desc]
    set f [file join [::blockt::dir partspef-in] block.spef]
    set t [eslice::slurp [dict get $desc spef]]
    set a [string first "*D_NET" $t]
    set b [string first "*END" $t $a]
    if {$a < 0 || $b < 0} {error "no *D_NET ... *END in the SPEF"}
    eslice::spit $f [string replace $t $a [expr {$b + 3}] ""]
    dict set desc spef $f
    lassign [::blockt::gate partspef $desc] code typ slow text
    list $code $typ $slow [regexp -all {1 unannotated drivers} $text]
} -result {1 FAIL FAIL 2}

# One-corner plants: each term at each corner, just past (the corner and
# the gate fail, the other corner passes) and just inside (all pass).
set ::blockt::n 0
foreach term {setup hold slew capacitance fanout} {
    foreach corner {typ slow} {
        set other [expr {$corner eq "typ" ? "slow" : "typ"}]
        incr ::blockt::n
        test block-3.[expr {5 + $::blockt::n}] "$term violated at $corner only, just past: $corner and the gate fail, $other passes" -body [format {
            set desc [::blockt::plant %1$s %2$s past]
            lassign [::blockt::gate %1$s-%2$s-past $desc] code typ slow text
            set line [lindex [regexp -all -inline -line {^7\.11\s+block-sta-%2$s\s.*$} $text] 0]
            set why [expr {"%1$s" in {setup hold} ? "*%1$s violated*" : "*max %1$s*"}]
            list $code [set %2$s] [set %3$s] [string match $why $line]
        } $term $corner $other] -result [list 1 FAIL PASS 1]
        test block-3.[expr {15 + $::blockt::n}] "$term at $corner just inside its limit: both corners pass" -body [format {
            set desc [::blockt::plant %1$s %2$s inside]
            lassign [::blockt::gate %1$s-%2$s-inside $desc] code typ slow text
            list $code $typ $slow
        } $term $corner] -result {0 PASS PASS}
    }
}

# ===========================================================================
# block-4: worst-slack selection and the parser
# ===========================================================================

test block-4.1 {worst of unequal values, both orders} -body {
    list [eslice::block::worst {0.2 0.5}] [eslice::block::worst {0.5 0.2}] \
        [eslice::block::worst {-0.1 0.3}] [eslice::block::worst {0.3 -0.1}]
} -result {0.2 0.2 -0.1 -0.1}

test block-4.2 {worst of nothing is an error, never a pass} -body {
    eslice::block::worst {}
} -returnCodes error -match glob -result {*no value*}

test block-4.3 {the worst setup and hold slack and their end points, both orders} -body {
    set out {}
    foreach max [list {{a/D c 0.5000} {b/D c 0.2000}} {{b/D c 0.2000} {a/D c 0.5000}}] {
        foreach min [list {{a/D c 0.3000} {b/D c 0.0500}} {{b/D c 0.0500} {a/D c 0.3000}}] {
            set j [eslice::block::sta_judge [eslice::block::sta_parse [::blockt::log $max $min]]]
            regexp {setup WS (\S+) ns \(([^,]+),} [dict get $j figure] -> fw fe
            regexp {hold WS (\S+) ns \(([^,]+),} [dict get $j figure] -> hw he
            lappend out [list [dict get $j pass] [dict get $j worst_setup] [dict get $j worst_hold] \
                             $fw $fe $hw $he]
        }
    }
    lsort -unique $out
} -result {{1 0.2000 0.0500 0.2000 b/D 0.0500 b/D}}

test block-4.4 {one violated end point among met ones fails, in either order} -body {
    set out {}
    foreach max [list {{a/D c 0.5000} {b/D c -0.0010}} {{b/D c -0.0010} {a/D c 0.5000}}] {
        set j [eslice::block::sta_judge [eslice::block::sta_parse [::blockt::log $max {{a/D c 0.1000}}]]]
        lappend out [dict get $j pass] [dict get $j worst_setup]
    }
    foreach min [list {{a/D c 0.5000} {b/D c -0.0010}} {{b/D c -0.0010} {a/D c 0.5000}}] {
        set j [eslice::block::sta_judge [eslice::block::sta_parse [::blockt::log {{a/D c 1.0000}} $min]]]
        lappend out [dict get $j pass] [dict get $j worst_hold]
    }
    set out
} -result {0 -0.0010 0 -0.0010 0 -0.0010 0 -0.0010}

test block-4.5 {a worst-slack line that disagrees with the end points fails} -body {
    set j [eslice::block::sta_judge [eslice::block::sta_parse \
        [::blockt::log {{a/D c 0.5000} {b/D c 0.2000}} {{a/D c 0.1000}} worst_max 0.5000]]]
    list [dict get $j pass] [string match {*worst setup slack 0.5000 differs*} [dict get $j reasons]]
} -result {0 1}

test block-4.6 {a violator line fails the corner} -body {
    set j [eslice::block::sta_judge [eslice::block::sta_parse \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}} violators "CLK                                    -0.0055"]]]
    dict get $j pass
} -result 0

test block-4.7 {a limit row past its limit fails the corner} -body {
    set j [eslice::block::sta_judge [eslice::block::sta_parse \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}} slewslack -0.0010]]]
    list [dict get $j pass] [string match {*max slew violated*} [dict get $j reasons]]
} -result {0 1}

test block-4.8 {a clean planted log passes (the cases above fail for their fault alone)} -body {
    dict get [eslice::block::sta_judge [eslice::block::sta_parse \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]]] pass
} -result 1

test block-4.9 {an unparsed line fails closed} -body {
    eslice::block::sta_parse [string map {"@@ESLICE section worst_max\n" "@@ESLICE section worst_max\nsomething else\n"} \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]]
} -returnCodes error -match glob -result {*unparsed line*}

test block-4.10 {a Warning fails closed} -body {
    eslice::block::sta_parse [string map {"@@ESLICE section units\n" "Warning: spef.spef line 3, net n1 not found.\n@@ESLICE section units\n"} \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]]
} -returnCodes error -match glob -result {*Warning*}

test block-4.11 {a log cut short (no end section) fails closed} -body {
    eslice::block::sta_parse [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}} end 0]
} -returnCodes error -match glob -result {*missing*}

test block-4.12 {a slack that is not required minus actual fails closed} -body {
    set t [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]
    regsub {(a/D \(c\)\s+5\.0000\s+4\.5000\s+)0\.5000} $t {\10.6000} t
    eslice::block::sta_parse $t
} -returnCodes error -match glob -result {*slack 0.6000 is not*}

test block-4.13 {check_setup output (an unclocked or unconstrained point) fails closed} -body {
    eslice::block::sta_parse [string map {"@@ESLICE section check_setup\n" "@@ESLICE section check_setup\nWarning: There is 1 unconstrained endpoint.\n"} \
        [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]]
} -returnCodes error -match glob -result {*Warning*}

test block-4.14 {no end points at all is not a pass} -body {
    set t [::blockt::log {{a/D c 0.5000}} {{a/D c 0.1000}}]
    regsub -line {^a/D \(c\).*\(MET\)$} $t {} t
    regsub -line {^a/D \(c\).*\(MET\)$} $t {} t
    set t [string map {"worst slack max 0.5000" "worst slack max 0.0000" "worst slack min 0.1000" "worst slack min 0.0000"} $t]
    set j [eslice::block::sta_judge [eslice::block::sta_parse $t]]
    list [dict get $j pass] [string match {*no setup end points*} [dict get $j reasons]]
} -result {0 1}

# ===========================================================================
# block-5: LVS
# ===========================================================================

proc ::blockt::lvsdb {} {
    set f [file join $::blockt::root build block check lvs block.lvsdb]
    if {![file exists $f]} {eslice::checks::block_lvs block [::blockt::desc]}
    return $f
}

test block-5.1 {a missing LVS report fails} -body {
    set d [::blockt::dir lvs-missing]
    eslice::block::lvs_verdict [file join $d block.lvsdb] eslice_block \
        [file join $::blockt::root build block check lvs run_lvs.out] $d
} -returnCodes error -match glob -result {*no report*}

test block-5.2 {a garbled LVS report fails} -body {
    set d [::blockt::dir lvs-garbled]
    eslice::spit [file join $d block.lvsdb] "#%lvsdb-klayout\nthis is not a report\n"
    eslice::block::lvs_verdict [file join $d block.lvsdb] eslice_block \
        [file join $::blockt::root build block check lvs run_lvs.out] $d
} -returnCodes error -match glob -result {*exited*}

test block-5.3 {a truncated LVS report fails} -body {
    set d [::blockt::dir lvs-cut]
    set t [eslice::slurp [::blockt::lvsdb]]
    eslice::spit [file join $d block.lvsdb] [string range $t 0 [expr {[string length $t] / 3}]]
    eslice::block::lvs_verdict [file join $d block.lvsdb] eslice_block \
        [file join $::blockt::root build block check lvs run_lvs.out] $d
} -returnCodes error -match glob -result {*exited*}

test block-5.4 {a report whose verdict disagrees with run_lvs.py's summary fails} -body {
    set d [::blockt::dir lvs-disagree]
    set log [eslice::slurp [file join $::blockt::root build block check lvs run_lvs.out]]
    regsub {\|\s*Status\s*\|\s*PASS\s*\|} $log {| Status           | FAIL                                                         |} log
    eslice::spit [file join $d run_lvs.out] $log
    eslice::block::lvs_verdict [::blockt::lvsdb] eslice_block [file join $d run_lvs.out] $d
} -returnCodes error -match glob -result {*says MATCH but run_lvs.py says FAIL*}

test block-5.5 {run_lvs.py's summary without a Status line fails} -body {
    set d [::blockt::dir lvs-nostatus]
    eslice::spit [file join $d run_lvs.out] "LVS finished\n"
    eslice::block::lvs_verdict [::blockt::lvsdb] eslice_block [file join $d run_lvs.out] $d
} -returnCodes error -match glob -result {*no single Status line*}

test block-5.6 {B6: one wrong net in the block's CDL fails block-lvs} -body {
    set d [::etest::copy block_b6]
    file mkdir [file join $d build block]
    foreach f {cell.dict block.gds block.cdl} {
        file copy [file join $::blockt::root build block $f] [file join $d build block $f]
    }
    ::etest::patch $d B6_cdl_wrong_net.patch
    set r [::etest::magic $d {
        catch {eslice::check block -only block-lvs} e
        puts $e
    }]
    list [dict get $r code] [::etest::verdict [dict get $r out] 7.11] \
        [string match {*no match*status FAIL*} [dict get $r out]]
} -result {0 FAIL 1}

# ===========================================================================
# block-6: DRC verdict
# ===========================================================================

test block-6.1 {a DRC report with one error fails block-drc} -body {
    set r [eslice::drc::parse [file join $::blockt::cases drc_one_error.lyrdb] eslice_block]
    set v [eslice::block::drc_result block $r]
    list [dict get $v verdict] [dict get $v figure]
} -result {FAIL {1 errors (M2.b 1)}}

test block-6.2 {a clean DRC report passes block-drc} -body {
    set r [eslice::drc::parse [file join $::blockt::cases drc_clean.lyrdb] eslice_block]
    set v [eslice::block::drc_result block $r]
    list [dict get $v verdict] [dict get $v figure]
} -result {PASS {0 errors}}

test block-6.3 {a DRC report of another top cell fails} -body {
    eslice::drc::parse [file join $::blockt::cases drc_one_error.lyrdb] other_top
} -returnCodes error -match glob -result {*not 'other_top'*}

cleanupTests
