# Check 7.3, extracted simulation (eslice specification, section 7):
# ngspice on the Magic-extracted netlist with parasitic capacitance
# (build/<cell>/ext/<cell>.spice, every MOS with pre_layout=0), driven by
# the cell's fixed vector set (bench/vectors/<cell>.vec), against an Icarus
# Verilog run of the cell's Verilog model (build/<cell>/<cell>.v) under the
# same vectors.  Every sampled output must be equal at typ and at slow
# (corners of section 9).  The model runs without -gspecify: this check
# compares function at sample times where every output has settled; the
# specify delays are check 7.8's.
#
# Fails closed: a missing file, a failed run, an error line in a log, a
# line of the ngspice, iverilog or vvp log that the check does not know, a
# missing, repeated or foreign sample, an X or Z from Verilog, or an
# analog level between 20 % and 80 % of VDD (undecided) is a FAIL, never a
# pass.
#
# Work files: build/<cell>/check/extsim/{typ,slow,verilog}/.
namespace eval eslice::checks {}
namespace eval eslice::checks::extsim {
    # eslice specification, section 9.
    variable corners {
        typ  {model mos_tt vdd 1.20 temp 25}
        slow {model mos_ss vdd 1.08 temp 125}
    }
    # A sample reads 0 below lo*VDD and 1 above hi*VDD; anything between
    # (bounds included) is undecided and fails the check.
    variable lo 0.20
    variable hi 0.80
    # Load on every output: the block SDC's output load, 0.010 pF
    # (eslice specification, section 9).
    variable cload 10f
    # Outputs are sampled this many ps before the end of their vector.
    variable before_ps 1
    # Largest ngspice time step (ps): a bound on the step, not on run time.
    variable tmax_ps 20
}

# ---------------------------------------------------------------------------
# Vector file
# ---------------------------------------------------------------------------

# Read a vector file.  Returns a dict: cell, inputs, outputs, gate,
# edge_ps, end_ps, rows (list of {start values sample}).  Any line that is
# not understood is an error naming the file and line.
proc eslice::checks::extsim::read_vectors {file} {
    set text [eslice::slurp $file]
    set d [dict create rows {}]
    set n 0
    set prev -1
    foreach line [split $text \n] {
        incr n
        set l [string trim [regsub {#.*$} $line {}]]
        if {$l eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        set key [lindex $w 0]
        switch -- $key {
            cell - gate {
                if {[llength $w] != 2} {error "$file:$n: '$key' takes one name"}
                dict set d $key [lindex $w 1]
            }
            inputs - outputs {
                if {[llength $w] < 2} {error "$file:$n: '$key' names no pin"}
                foreach p [lrange $w 1 end] {
                    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $p]} {
                        error "$file:$n: bad pin name '$p'"
                    }
                }
                dict set d $key [lrange $w 1 end]
            }
            edge_ps - end_ps {
                if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]] \
                        || [lindex $w 1] <= 0} {
                    error "$file:$n: '$key' takes one positive whole number of ps"
                }
                dict set d $key [lindex $w 1]
            }
            default {
                foreach k {inputs outputs edge_ps} {
                    if {![dict exists $d $k]} {error "$file:$n: vector row before '$k'"}
                }
                set ni [llength [dict get $d inputs]]
                # start, one value per input, sample flag, then free text
                if {[llength $w] < $ni + 2} {error "$file:$n: short vector row: $l"}
                set start [lindex $w 0]
                if {![string is integer -strict $start] || $start < 0} {
                    error "$file:$n: bad start time '$start'"
                }
                if {$start <= $prev} {error "$file:$n: start $start ps is not after $prev ps"}
                if {$prev < 0 && $start != 0} {error "$file:$n: the first vector must start at 0"}
                set vals [lrange $w 1 $ni]
                foreach v $vals {
                    if {$v ni {0 1}} {error "$file:$n: input value '$v' is not 0 or 1"}
                }
                set s [lindex $w [expr {$ni + 1}]]
                if {$s ni {yes no}} {error "$file:$n: sample flag '$s' is not yes or no"}
                dict lappend d rows [list $start $vals [expr {$s eq "yes"}]]
                set prev $start
            }
        }
    }
    foreach k {cell inputs outputs gate edge_ps end_ps} {
        if {![dict exists $d $k]} {error "$file: no '$k' line"}
    }
    set rows [dict get $d rows]
    if {[llength $rows] == 0} {error "$file: no vector rows"}
    if {[dict get $d end_ps] <= $prev} {error "$file: end_ps is not after the last row"}
    if {[dict get $d gate] ni [dict get $d inputs]} {error "$file: gate pin is not an input"}
    set ins [dict get $d inputs]
    set gi [lsearch -exact $ins [dict get $d gate]]
    set edge [dict get $d edge_ps]
    set ends [concat [lrange [lmap r $rows {lindex $r 0}] 1 end] [dict get $d end_ps]]
    set nsamp 0
    foreach r $rows e $ends {
        if {$e - [lindex $r 0] <= $edge} {
            error "$file: the vector at [lindex $r 0] ps is not longer than one edge"
        }
        incr nsamp [lindex $r 2]
    }
    if {$nsamp == 0} {error "$file: no vector is sampled"}
    # No input may change where the gate pin falls (a hold race between
    # the extracted cell and a zero-delay model).
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set a [lindex $rows $i-1 1]
        set b [lindex $rows $i 1]
        if {[lindex $a $gi] == 1 && [lindex $b $gi] == 0} {
            foreach p $ins va $a vb $b {
                if {$p ne [dict get $d gate] && $va != $vb} {
                    error "$file: $p changes at [lindex $rows $i 0] ps where [dict get $d gate] falls"
                }
            }
        }
    }
    return $d
}

# Sample times (ps) and the row index of each sampled vector.
proc eslice::checks::extsim::samples {vec} {
    variable before_ps
    set rows [dict get $vec rows]
    set ends [concat [lrange [lmap r $rows {lindex $r 0}] 1 end] [dict get $vec end_ps]]
    set out {}
    set i 0
    foreach r $rows e $ends {
        if {[lindex $r 2]} {lappend out [list $i [expr {$e - $before_ps}]]}
        incr i
    }
    return $out
}

# A node or identifier name for a pin: D[1] -> D_1.
proc eslice::checks::extsim::san {pin} {
    return [string map {[ _ ] {}} $pin]
}

# ---------------------------------------------------------------------------
# Analog level rule
# ---------------------------------------------------------------------------

# 0, 1, or U (undecided) for voltage V at supply VDD.
proc eslice::checks::extsim::level {v vdd} {
    variable lo
    variable hi
    if {![string is double -strict $v] || ![string is double -strict $vdd] \
            || $v != $v || $vdd <= 0} {
        error "extsim: cannot judge level '$v' at VDD '$vdd'"
    }
    if {$v < $lo * $vdd} {return 0}
    if {$v > $hi * $vdd} {return 1}
    return U
}

# ---------------------------------------------------------------------------
# ngspice on the extracted netlist
# ---------------------------------------------------------------------------

# Write the ngspice deck of one corner; returns the list of measure names
# in sample order, each {row time_ps pin name}.
proc eslice::checks::extsim::write_deck {deck cell netlist vec corner} {
    variable corners
    variable cload
    variable tmax_ps
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set ins [dict get $vec inputs]
    set outs [dict get $vec outputs]
    set ports [eslice::lvs::subckt_ports $netlist $cell]
    set conn {}
    foreach p $ports {
        if {$p in $ins} {
            lappend conn in_[san $p]
        } elseif {$p in $outs} {
            lappend conn out_[san $p]
        } elseif {$p eq "VDD"} {
            lappend conn vdd
        } elseif {$p eq "VSS"} {
            lappend conn 0
        } else {
            error "extsim: port '$p' of the extracted $cell is not a pin of the vector set or a supply"
        }
    }
    foreach p [concat $ins $outs VDD VSS] {
        if {$p ni $ports} {error "extsim: pin '$p' is not a port of the extracted $cell"}
    }
    set edge [dict get $vec edge_ps]
    set rows [dict get $vec rows]
    set end [dict get $vec end_ps]
    set d {}
    append d "* eslice check 7.3 (extracted simulation): $cell at $corner\n"
    append d "* ([dict get $c model], $vdd V, [dict get $c temp] C); written by the check\n"
    append d ".lib cornerMOSlv.lib [dict get $c model]\n"
    append d ".include $netlist\n"
    append d ".temp [dict get $c temp]\n"
    append d ".param vdd=$vdd\n"
    append d "VVDD vdd 0 {vdd}\n"
    append d "XDUT $conn $cell\n"
    set i 0
    foreach p $ins {
        set pts {}
        set v [lindex $rows 0 1 $i]
        lappend pts "0 [expr {$v ? {{vdd}} : 0}]"
        foreach r [lrange $rows 1 end] {
            set nv [lindex $r 1 $i]
            if {$nv != $v} {
                set t [lindex $r 0]
                lappend pts "${t}p [expr {$v ? {{vdd}} : 0}]" \
                    "[expr {$t + $edge}]p [expr {$nv ? {{vdd}} : 0}]"
                set v $nv
            }
        }
        append d "V[san $p] in_[san $p] 0 PWL([join $pts { }])\n"
        incr i
    }
    foreach p $outs {
        append d "C[san $p] out_[san $p] 0 $cload\n"
    }
    append d ".tran ${tmax_ps}p ${end}p 0 ${tmax_ps}p\n"
    set names {}
    foreach s [samples $vec] {
        lassign $s row t
        foreach p $outs {
            set name [string tolower s${row}_[san $p]]
            append d ".meas tran $name FIND v(out_[san $p]) AT=${t}p\n"
            lappend names [list $row $t $p $name]
        }
    }
    append d ".end\n"
    eslice::spit $deck $d
    return $names
}

# Run one corner; returns a list of {row time_ps pin level volts}.
proc eslice::checks::extsim::spice {cell netlist vec corner dir} {
    variable corners
    file mkdir $dir
    set deck [file join $dir extsim.sp]
    set names [write_deck $deck $cell $netlist $vec $corner]
    set text [eslice::ngspice extsim $dir extsim.sp extsim]
    set vals [eslice::ngspice_log "extsim ($corner)" $text [lmap n $names {lindex $n 3}]]
    set vdd [dict get $corners $corner vdd]
    set out {}
    foreach n $names {
        lassign $n row t p name
        set v [dict get $vals $name]
        lappend out [list $row $t $p [level $v $vdd] $v]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Icarus Verilog on the model
# ---------------------------------------------------------------------------

# The port names of module CELL in a Verilog file.
proc eslice::checks::extsim::module_ports {vfile cell} {
    set text [regsub -all {//[^\n]*} [eslice::slurp $vfile] {}]
    set text [regsub -all {/\*.*?\*/} $text {}]
    if {![regexp "\\mmodule\\s+$cell\\s*\\((\[^()\]*)\\)\\s*;" $text -> plist]} {
        error "extsim: no module $cell in $vfile"
    }
    set ports {}
    foreach item [split $plist ,] {
        set item [string trim [regsub -all {\[[^\]]*\]} $item { }]]
        if {$item eq ""} continue
        lappend ports [lindex $item end]
    }
    return $ports
}

# Group pins into Verilog signals: D[1] D[0] E -> {D 1 0} {E {} {}}
proc eslice::checks::extsim::signals {pins} {
    set sig [dict create]
    foreach p $pins {
        if {[regexp {^(\w+)\[(\d+)\]$} $p -> base idx]} {
            if {[dict exists $sig $base]} {
                lassign [dict get $sig $base] hi lo
                dict set sig $base [list [expr {max($hi, $idx)}] [expr {min($lo, $idx)}]]
            } else {
                dict set sig $base [list $idx $idx]
            }
        } else {
            dict set sig $p {{} {}}
        }
    }
    return $sig
}

proc eslice::checks::extsim::decl {kind sig} {
    set s {}
    dict for {name r} $sig {
        lassign $r hi lo
        if {$hi eq ""} {
            append s "    $kind $name;\n"
        } else {
            append s "    $kind \[$hi:$lo\] $name;\n"
        }
    }
    return $s
}

# Run the Verilog model on the vectors; returns a list of {row time_ps pin level}.
proc eslice::checks::extsim::verilog {cell vfiles vec dir} {
    file mkdir $dir
    set ins [dict get $vec inputs]
    set outs [dict get $vec outputs]
    set mports [module_ports [lindex $vfiles 0] $cell]
    set isig [signals $ins]
    set osig [signals $outs]
    set conn {}
    foreach p $mports {
        if {[dict exists $isig $p] || [dict exists $osig $p]} {
            lappend conn ".$p\($p\)"
        } elseif {$p in {VDD VPWR}} {
            lappend conn ".$p\(1'b1\)"
        } elseif {$p in {VSS VGND}} {
            lappend conn ".$p\(1'b0\)"
        } else {
            error "extsim: port '$p' of module $cell is not a pin of the vector set or a supply"
        }
    }
    dict for {name r} [dict merge $isig $osig] {
        if {$name ni $mports} {error "extsim: pin '$name' is not a port of module $cell"}
    }
    # Events: input changes at row starts, samples before row ends.
    set ev {}
    set rows [dict get $vec rows]
    foreach r $rows {
        set body {}
        foreach p $ins v [lindex $r 1] {append body "$p = 1'b$v; "}
        lappend ev [list [lindex $r 0] 1 $body]
    }
    set names {}
    foreach s [samples $vec] {
        lassign $s row t
        set body {}
        foreach p $outs {
            append body "\$display(\"S $row $p %b\", $p); "
            lappend names [list $row $t $p]
        }
        lappend ev [list $t 0 $body]
    }
    set ev [lsort -integer -index 0 [lsort -integer -index 1 $ev]]
    set tb "// eslice check 7.3: vectors of $cell for its Verilog model; written by the check\n"
    append tb "`timescale 1ps/1ps\nmodule eslice_extsim_tb;\n"
    append tb [decl reg $isig] [decl wire $osig]
    append tb "    $cell dut ([join $conn {, }]);\n    initial begin\n"
    set now 0
    foreach e $ev {
        lassign $e t - body
        if {$t > $now} {append tb "        #[expr {$t - $now}];\n"; set now $t}
        append tb "        $body\n"
    }
    append tb "        #[expr {[dict get $vec end_ps] - $now}];\n"
    append tb "        \$display(\"END\");\n        \$finish;\n    end\nendmodule\n"
    set tbf [file join $dir eslice_extsim_tb.v]
    eslice::spit $tbf $tb
    set clog [file join $dir iverilog.log]
    eslice::run $clog -dir $dir [eslice::tool iverilog] -g2012 -o extsim.vvp \
        -s eslice_extsim_tb $tbf {*}$vfiles
    # iverilog prints nothing on a clean compile: any line is a finding.
    foreach l [split [eslice::slurp $clog] \n] {
        if {[string trim $l] ne ""} {error "extsim: iverilog: [string trim $l] (log $clog)"}
    }
    set rlog [file join $dir vvp.log]
    eslice::run $rlog -dir $dir [eslice::tool vvp] -n extsim.vvp
    set text [eslice::slurp $rlog]
    return [read_vvp $text $names [dict get $vec end_ps] $rlog]
}

# Read the log of the Verilog run: every line is a sample "S ROW PIN
# VALUE" asked for (NAMES, each {row time_ps pin}), the line END, the
# line vvp prints at $finish (at END_PS), or empty.  Any other line, a
# sample twice, a sample not asked for, a missing sample, or a run that
# did not reach END at END_PS is an error.  Returns the samples in the
# order of NAMES, each {row time_ps pin level}.
proc eslice::checks::extsim::read_vvp {text names end_ps rlog} {
    set want [dict create]
    foreach n $names {dict set want [lindex $n 0],[lindex $n 2] 1}
    set got [dict create]
    set ends 0
    set finish ""
    set k 0
    foreach l [split $text \n] {
        incr k
        if {[regexp {^S (\d+) (\S+) (\S+)$} $l -> row p v]} {
            if {![dict exists $want $row,$p]} {error "extsim: the Verilog run gave sample $p at row $row, not asked for (log $rlog)"}
            if {[dict exists $got $row,$p]} {error "extsim: sample $row $p twice in $rlog"}
            dict set got $row,$p $v
            continue
        }
        if {$l eq "END"} {incr ends; continue}
        if {[regexp {^\S+:\d+: \$finish called at (\d+) \(1ps\)$} $l -> t]} {
            if {$finish ne ""} {error "extsim: \$finish twice in $rlog"}
            set finish $t
            continue
        }
        if {[string trim $l] eq ""} continue
        error "extsim: unparsed line $k of the Verilog run: $l (log $rlog)"
    }
    if {$ends != 1 || $finish ne $end_ps} {
        error "extsim: the Verilog run did not reach its end once at $end_ps ps (log $rlog)"
    }
    set out {}
    foreach n $names {
        lassign $n row t p
        if {![dict exists $got $row,$p]} {error "extsim: Verilog gave no sample $p at row $row (log $rlog)"}
        set v [string tolower [dict get $got $row,$p]]
        if {$v ni {0 1}} {set v [string toupper $v]}
        lappend out [list $row $t $p $v]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Comparison and the check
# ---------------------------------------------------------------------------

# Compare the samples of each corner (dict corner -> list from spice) with
# the Verilog samples.  Returns a dict: total, equal (corner -> count),
# first (corner -> text of the first difference or ""), pins (the
# outputs with any difference, in any corner).
proc eslice::checks::extsim::compare {spice ver} {
    set total [llength $ver]
    set r [dict create total $total equal {} first {} pins {}]
    set bad {}
    dict for {corner list} $spice {
        if {[llength $list] != $total} {
            error "extsim: $corner has [llength $list] samples, Verilog $total"
        }
        set eq 0
        set first ""
        foreach s $list v $ver {
            lassign $s row t p lev volts
            lassign $v vrow vt vp vlev
            if {$row != $vrow || $p ne $vp} {error "extsim: samples out of order at $corner row $row"}
            if {$lev eq $vlev && $vlev in {0 1}} {
                incr eq
                continue
            }
            if {$p ni $bad} {lappend bad $p}
            if {$first eq ""} {
                set what [expr {$lev eq "U" ? "undecided" : $lev}]
                set first [format "%s t=%.3f ns %s: ngspice %s (%.3f V), Verilog %s" \
                               $corner [expr {$t / 1000.0}] $p $what $volts $vlev]
            }
        }
        dict set r equal $corner $eq
        dict set r first $corner $first
    }
    dict set r pins $bad
    return $r
}

# The whole check on explicit files (the registered check and the tests
# call this).  Returns a result dict.
proc eslice::checks::extsim::run {cell netlist vfiles vecfile dir} {
    variable corners
    foreach f [concat [list $netlist $vecfile] $vfiles] {
        if {![file readable $f]} {error "missing $f"}
    }
    set vec [read_vectors $vecfile]
    if {[dict get $vec cell] ne $cell} {error "$vecfile is for [dict get $vec cell], not $cell"}
    file delete -force $dir
    file mkdir $dir
    set ver [verilog $cell $vfiles $vec [file join $dir verilog]]
    set spice [dict create]
    foreach corner [dict keys $corners] {
        dict set spice $corner [spice $cell [file normalize $netlist] $vec $corner [file join $dir $corner]]
    }
    lassign [judge [compare $spice $ver] [dict keys $corners]] pass fig
    eslice::spit [file join $dir result.txt] "$fig\n"
    return [eslice::result 7.3 extsim $cell $pass $fig]
}

# The verdict of a comparison CMP (from compare) over CORNERS: {pass
# figure}.  Nothing compared (no sample, or a corner missing) is an error,
# never "all equal".
proc eslice::checks::extsim::judge {cmp corners} {
    set total [dict get $cmp total]
    if {$total == 0 || [lsort [dict keys [dict get $cmp equal]]] ne [lsort $corners]} {
        set have [dict keys [dict get $cmp equal]]
        error "extsim: $total samples compared at [expr {[llength $have] ? [join $have { and }] : {no corner}}], not at [join $corners { and }]"
    }
    set pass 1
    set parts {}
    set firsts {}
    dict for {corner eq} [dict get $cmp equal] {
        if {$eq != $total} {set pass 0}
        lappend parts "$corner $eq/$total"
        set f [dict get $cmp first $corner]
        if {$f ne ""} {lappend firsts $f}
    }
    if {$pass} {
        set fig "$total/$total samples equal at [join $corners { and }]"
    } else {
        set fig "samples equal: [join $parts {, }]; outputs that differ:\
                 [join [dict get $cmp pins] {, }]; first difference: [join $firsts {; }]"
    }
    return [list $pass $fig]
}

# The registered check: the cell's extracted netlist, Verilog view and
# committed vectors.  An extracted netlist whose MOS devices are not all
# marked pre_layout=0 is refused (eslice specification, section 7).
proc eslice::checks::extsim {cell desc} {
    set netlist [eslice::fresh $cell ext ext/$cell.spice]
    set nmos 0
    foreach l [split [regsub -all {\n\+} [eslice::slurp $netlist] { }] \n] {
        if {[regexp {^[Xx]\S*\s.*\ssg13_(lv|hv)_[np]mos\s} $l]} {
            incr nmos
            if {![regexp {\mpre_layout=0\M} $l]} {
                error "a MOS of $netlist is not marked pre_layout=0"
            }
        }
    }
    if {$nmos == 0} {error "no MOS device in $netlist"}
    set vfile [eslice::fresh $cell verilog $cell.v]
    set vfiles [list $vfile]
    # A tile's model that instantiates its leaf's module without defining
    # it is compiled with the leaf's model.
    if {[dict exists $desc leaf] && [dict get $desc leaf] ne $cell} {
        set leaf [dict get $desc leaf]
        set vtext [eslice::slurp $vfile]
        if {[regexp "\\m$leaf\\M" $vtext] && ![regexp "\\mmodule\\s+$leaf\\M" $vtext]} {
            lappend vfiles [eslice::fresh $leaf verilog $leaf.v]
        }
    }
    set vecfile [file join $eslice::root bench vectors $cell.vec]
    return [eslice::checks::extsim::run $cell $netlist $vfiles $vecfile \
                [eslice::builddir $cell check extsim]]
}

eslice::register_check {leaf tile} 7.3 extsim eslice::checks::extsim
