# The block of check 7.11 (eslice specification, section 7): the tile as a
# hard macro in a small OpenROAD block of kit standard cells, and what its
# sign-off reads.
#
#   eslice::block::build ?MACRO? ?MACRODIR?
#       Runs OpenROAD-flow-scripts ($FLOW_HOME/Makefile) on
#       flow/block/config.mk with the views of MACRO (default reg1x2) from
#       MACRODIR (default build/MACRO/), in the run folder build/block/flow/
#       (made afresh), and publishes to build/block/:
#         block.gds   the merged GDS (the flow's 6_final.gds)
#         block.cdl   its LVS netlist: the routed block written by
#                     OpenROAD's write_cdl with fillers, then the macro's
#                     CDL and the kit's standard-cell CDL appended
#         block.v     the routed netlist (6_final.v)
#         block.spef  its parasitics (6_final.spef: the flow's
#                     extract_parasitics with the platform's RC rules)
#         cell.dict   kind block, and the files, corners and RC in use
#       so that `eslice::check block` finds it.
#
# Also here, for the checks (checks/block.tcl) and the tests: the values of
# section 9 (eslice::block::spec), the SDC reader and comparison, the
# corner table and the OpenSTA log parser.  The block's LVS runs and reads
# the kit's run_lvs.py as check 7.2 does (eslice::lvs::klayout_run in
# checks/lvs.tcl).

namespace eval eslice::block {
    variable top eslice_block
    variable platform ihp-sg13g2
    # eslice specification, section 9: the block SDC.
    variable spec [dict create \
        clock CLK period 10.0 uncertainty 0.10 \
        input_delay 2.0 output_delay 2.0 \
        input_transition 0.10 load 0.010 \
        derate_late 1.05 derate_early 0.95 \
        max_transition 1.00 max_capacitance 0.30 max_fanout 8]
    # eslice specification, section 9: the corner table (kit Liberty paired
    # with the macro's Liberty of the same corner; one RC set for both).
    variable corners [dict create \
        typ  {kit sg13g2_stdcell_typ_1p20V_25C  macro typ_1p20V_25C} \
        slow {kit sg13g2_stdcell_slow_1p08V_125C macro slow_1p08V_125C}]
    # The make variables recorded from the flow's own configuration.
    variable makevars {TYP_LIB_FILES SLOW_LIB_FILES CORNERS RCX_RULES PLATFORM_DIR
        SDC_FILE VERILOG_FILES ADDITIONAL_LEFS ADDITIONAL_GDS FILL_CELLS OR_SEED NUM_CORES}
}

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

proc eslice::block::home {} {
    return [file join $eslice::root build block]
}

proc eslice::block::config {} {
    set f [file join $eslice::root flow block config.mk]
    if {![file exists $f]} {error "block: no flow configuration $f"}
    return $f
}

proc eslice::block::flowhome {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "block: FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder"
    }
    set mk [file join $::env(FLOW_HOME) Makefile]
    if {![file exists $mk]} {error "block: no $mk (FLOW_HOME $::env(FLOW_HOME))"}
    return $::env(FLOW_HOME)
}

# The views of the macro that the block needs, in build/MACRO/.
proc eslice::block::macro_views {macro mdir} {
    # The views of a macro built in this repository must be fresh.
    if {[file normalize $mdir] eq [file normalize [file join $eslice::root build $macro]]} {
        foreach v {lef cdl liberty} {eslice::fresh $macro $v}
    }
    set views [dict create \
        lef  [file join $mdir $macro.lef] \
        gds  [file join $mdir $macro.gds] \
        cdl  [file join $mdir $macro.cdl] \
        typ  [file join $mdir ${macro}_typ_1p20V_25C.lib] \
        slow [file join $mdir ${macro}_slow_1p08V_125C.lib]]
    set missing {}
    dict for {k f} $views {
        if {![file isfile $f] || [file size $f] == 0} {lappend missing [file tail $f]}
    }
    if {[llength $missing]} {
        error "block: macro $macro lacks [join $missing {, }] in $mdir (build the tile and its views first)"
    }
    return $views
}

# A file named in cell.dict: relative names lie in build/block/.
proc eslice::block::path {cell f} {
    if {[file pathtype $f] eq "absolute"} {return $f}
    return [file join $eslice::root build $cell $f]
}

# The environment of every make call on the flow.
proc eslice::block::env {macro mdir} {
    return [list PDK ihp-sg13g2 TMPDIR /tmp ESLICE_MACRO $macro ESLICE_MACRO_DIR $mdir]
}

# The values of make variables as the flow sees them (the configuration
# actually used), from `make print-NAME`.  Every name must be printed.
proc eslice::block::make_vars {macro mdir names log} {
    set work [file join [eslice::block::home] makevars]
    file mkdir $work
    set targets [lmap n $names {string cat print- $n}]
    eslice::run $log -dir $work -env [eslice::block::env $macro $mdir] \
        make -s -f [file join [eslice::block::flowhome] Makefile] \
        DESIGN_CONFIG=[eslice::block::config] WORK_HOME=$work {*}$targets
    set vars [dict create]
    foreach l [split [eslice::slurp $log] \n] {
        if {[regexp {^([A-Z_0-9]+): ?(.*)$} $l -> k v] && $k in $names} {
            dict set vars $k [string trim $v]
        }
    }
    foreach n $names {
        if {![dict exists $vars $n]} {error "block: make printed no $n (log $log)"}
    }
    return $vars
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

proc eslice::block::build {{macro reg1x2} {mdir ""}} {
    variable top
    variable platform
    variable makevars
    eslice::kit
    if {$mdir eq ""} {set mdir [file join $eslice::root build $macro]}
    set mdir [file normalize $mdir]
    set views [eslice::block::macro_views $macro $mdir]
    set home [eslice::block::home]
    file mkdir $home
    set flow [file join $home flow]
    file delete -force $flow
    file mkdir $flow
    set env [eslice::block::env $macro $mdir]

    set t0 [eslice::clock_ms]
    eslice::run [file join $flow make.log] -dir $flow -env $env \
        make -f [file join [eslice::block::flowhome] Makefile] \
        DESIGN_CONFIG=[eslice::block::config] WORK_HOME=$flow
    set tflow [expr {([eslice::clock_ms] - $t0) / 1000.0}]

    set res [file join $flow results $platform $top base]
    foreach f {6_final.gds 6_final.odb 6_final.v 6_final.spef} {
        if {![file isfile [file join $res $f]] || [file size [file join $res $f]] == 0} {
            error "block: the flow wrote no $f (log [file join $flow make.log])"
        }
    }
    set vars [eslice::block::make_vars $macro $mdir $makevars [file join $home makevars.log]]

    set stage [eslice::staging block]
    file copy [file join $res 6_final.gds] [file join $stage block.gds]
    file copy [file join $res 6_final.v] [file join $stage block.v]
    file copy [file join $res 6_final.spef] [file join $stage block.spef]

    # LVS netlist: write_cdl on the routed, filled database (fillers
    # included), then the masters' CDL appended so that run_lvs.py has
    # every subcircuit in one file.
    set t1 [eslice::clock_ms]
    set kitcdl [eslice::kitfile libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set cdir [file join $home cdl]
    file delete -force $cdir
    file mkdir $cdir
    set topcdl [file join $cdir $top.cdl]
    eslice::spit [file join $cdir cdl.tcl] [join [list \
        [list set odb [file join $res 6_final.odb]] \
        [list set masters [list $kitcdl [dict get $views cdl]]] \
        [list set out $topcdl] \
        [list source [file join $eslice::root scripts block_cdl.tcl]]] \n]\n
    eslice::run [file join $cdir cdl.log] -dir $cdir \
        [eslice::tool openroad] -no_init -exit [file join $cdir cdl.tcl]
    if {[string first "@@ESLICE cdl $topcdl" [eslice::slurp [file join $cdir cdl.log]]] < 0} {
        error "block: write_cdl did not finish (log [file join $cdir cdl.log])"
    }
    set cdl "* LVS netlist of $top: the routed block (OpenROAD write_cdl -include_fillers),\n"
    append cdl "* then the macro's CDL ($macro.cdl as its view wrote it: kit MOS devices as\n"
    append cdl "* M cards, the form the kit's KLayout LVS reads) and the kit's standard-cell CDL.\n"
    append cdl [eslice::slurp $topcdl] \n
    append cdl [eslice::slurp [dict get $views cdl]] \n
    append cdl [eslice::slurp $kitcdl] \n
    eslice::spit [file join $stage block.cdl] $cdl
    set tcdl [expr {([eslice::clock_ms] - $t1) / 1000.0}]

    set corners [dict create]
    foreach c {typ slow} {
        dict set corners $c libs [dict get $vars [string toupper $c]_LIB_FILES]
    }
    set desc [dict create kind block slice {} options [list macro $macro] \
        top $top macro $macro macro_dir $mdir \
        gds block.gds cdl block.cdl netlist block.v spef block.spef \
        flow_results $res corners $corners \
        rc [dict create rcx [dict get $vars RCX_RULES] \
                setrc [file join [dict get $vars PLATFORM_DIR] setRC.tcl]] \
        make $vars seconds [dict create flow $tflow cdl $tcdl]]
    eslice::spit [file join $stage cell.dict] $desc\n
    eslice::publish $stage $home
    eslice::remember block $desc
    return block
}

# ---------------------------------------------------------------------------
# Ports of the top module (flow/block/eslice_block.v): name -> direction,
# buses expanded to NAME[i].
# ---------------------------------------------------------------------------

proc eslice::block::verilog_ports {vfile top} {
    set text [eslice::slurp $vfile]
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*([^*]|\*+[^*/])*\*+/} $text {} text
    if {![regexp "module\\s+$top\\s*\\((\[^;\]*)\\)\\s*;" $text -> header]} {
        error "block: no module $top header in $vfile"
    }
    set ports [dict create]
    foreach decl [split $header ,] {
        set decl [string trim $decl]
        if {![regexp {^(input|output)\s+(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)$} \
                  $decl -> dir msb lsb name]} {
            error "block: cannot read port declaration '$decl' of $top in $vfile"
        }
        if {$msb eq ""} {
            dict set ports $name $dir
        } else {
            for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} {
                dict set ports "$name\[$i\]" $dir
            }
        }
    }
    return $ports
}

# ---------------------------------------------------------------------------
# SDC: read a file into a model (a safe interpreter in which each SDC
# command of section 9 records its values; any other command is an error),
# and compare the model with section 9.
# ---------------------------------------------------------------------------

namespace eval eslice::block::sdc {
    variable m
    variable ports
}

proc eslice::block::sdc::num {what v} {
    if {![string is double -strict $v]} {error "SDC: $what '$v' is not a number"}
    return [expr {double($v)}]
}

# Split ARGS into flags (dict name -> value or 1) and positional words.
# SPEC: flag names that take a value, and flag names that do not.
proc eslice::block::sdc::opts {cmd argl withval noval} {
    set flags [dict create]
    set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {[string match -* $a] && ![string is double -strict $a]} {
            set n [string range $a 1 end]
            if {$n in $withval} {
                incr i
                if {$i >= [llength $argl]} {error "SDC: $cmd -$n has no value"}
                dict set flags $n [lindex $argl $i]
            } elseif {$n in $noval} {
                dict set flags $n 1
            } else {
                error "SDC: $cmd option -$n is not one of the eslice specification, section 9"
            }
        } else {
            lappend pos $a
        }
    }
    return [list $flags $pos]
}

# Objects: {ports NAMES} {clocks NAMES} {design NAME}; a bare word is a
# clock name (write_sdc writes set_clock_uncertainty 0.1 CLK).
proc eslice::block::sdc::objects {o kind} {
    if {[llength $o] == 2 && [lindex $o 0] in {ports clocks design}} {
        if {[lindex $o 0] ne $kind} {error "SDC: expected $kind, got [lindex $o 0] ([lindex $o 1])"}
        return [lindex $o 1]
    }
    if {$kind eq "clocks"} {return $o}
    error "SDC: expected $kind, got '$o'"
}

proc eslice::block::sdc::match_ports {patterns} {
    variable ports
    set out {}
    foreach p $patterns {
        set hit 0
        foreach n [dict keys $ports] {
            if {$n eq $p || [string match [string map {[ \\[ ] \\]} $p] $n]} {
                if {$n ni $out} {lappend out $n}
                set hit 1
            }
        }
        if {!$hit} {error "SDC: no port matches '$p'"}
    }
    return $out
}

proc eslice::block::sdc::cmd {name args} {
    variable m
    variable ports
    switch -- $name {
        current_design {
            if {[llength $args] > 1} {error "SDC: current_design $args"}
            if {[llength $args] == 1} {dict set m design [lindex $args 0]}
            return [list design [dict get $m design]]
        }
        get_ports {
            lassign [opts get_ports $args {} {quiet}] f pos
            return [list ports [match_ports [concat {*}$pos]]]
        }
        get_clocks {
            lassign [opts get_clocks $args {} {quiet}] f pos
            return [list clocks [concat {*}$pos]]
        }
        all_clocks {return [list clocks [dict keys [dict get $m clocks]]]}
        all_inputs {
            lassign [opts all_inputs $args {} {no_clocks}] f pos
            set clkports {}
            dict for {c v} [dict get $m clocks] {lappend clkports {*}[dict get $v ports]}
            set out {}
            dict for {n d} $ports {
                if {$d ne "input"} continue
                if {[dict exists $f no_clocks] && $n in $clkports} continue
                lappend out $n
            }
            return [list ports $out]
        }
        all_outputs {
            set out {}
            dict for {n d} $ports {if {$d eq "output"} {lappend out $n}}
            return [list ports $out]
        }
        create_clock {
            lassign [opts create_clock $args {name period waveform} {add}] f pos
            if {![dict exists $f period]} {error "SDC: create_clock without -period"}
            set src {}
            foreach o $pos {lappend src {*}[objects $o ports]}
            set cname [expr {[dict exists $f name] ? [dict get $f name] : [lindex $src 0]}]
            if {[dict exists [dict get $m clocks] $cname]} {error "SDC: clock $cname defined twice"}
            dict set m clocks $cname [dict create \
                period [num "create_clock -period" [dict get $f period]] ports $src \
                waveform [expr {[dict exists $f waveform] ? [dict get $f waveform] : ""}]]
            return ""
        }
        set_clock_uncertainty {
            lassign [opts set_clock_uncertainty $args {} {setup hold}] f pos
            if {[llength $pos] != 2} {error "SDC: set_clock_uncertainty $args"}
            set v [num set_clock_uncertainty [lindex $pos 0]]
            set sides {}
            if {[dict exists $f setup]} {lappend sides setup}
            if {[dict exists $f hold]} {lappend sides hold}
            if {$sides eq ""} {set sides {setup hold}}
            foreach c [objects [lindex $pos 1] clocks] {
                foreach s $sides {dict set m uncertainty $c $s $v}
            }
            return ""
        }
        set_propagated_clock {
            foreach o $args {
                foreach c [objects $o clocks] {dict set m propagated $c 1}
            }
            return ""
        }
        set_input_delay - set_output_delay {
            lassign [opts $name $args {clock} {add_delay max min rise fall}] f pos
            if {[llength $pos] != 2} {error "SDC: $name $args"}
            if {![dict exists $f clock]} {error "SDC: $name without -clock"}
            set v [num $name [lindex $pos 0]]
            set clk [objects [dict get $f clock] clocks]
            set key [expr {$name eq "set_input_delay" ? "input_delay" : "output_delay"}]
            foreach p [objects [lindex $pos 1] ports] {
                foreach mm [minmax $f] {
                    foreach rf [risefall $f] {dict set m $key $p $mm $rf [list $clk $v]}
                }
            }
            return ""
        }
        set_input_transition {
            lassign [opts $name $args {} {max min rise fall}] f pos
            if {[llength $pos] != 2} {error "SDC: $name $args"}
            set v [num $name [lindex $pos 0]]
            foreach p [objects [lindex $pos 1] ports] {
                foreach mm [minmax $f] {
                    foreach rf [risefall $f] {dict set m input_transition $p $mm $rf $v}
                }
            }
            return ""
        }
        set_load {
            lassign [opts $name $args {} {pin_load max min}] f pos
            if {[llength $pos] != 2} {error "SDC: $name $args"}
            set v [num $name [lindex $pos 0]]
            foreach p [objects [lindex $pos 1] ports] {
                foreach mm [minmax $f] {dict set m load $p $mm $v}
            }
            return ""
        }
        set_timing_derate {
            lassign [opts $name $args {} {early late cell_delay net_delay data clock rise fall}] f pos
            if {[llength $pos] != 1} {error "SDC: set_timing_derate $args (objects are not in section 9)"}
            set v [num $name [lindex $pos 0]]
            set el {}
            foreach s {early late} {if {[dict exists $f $s]} {lappend el $s}}
            if {[llength $el] != 1} {error "SDC: set_timing_derate needs one of -early or -late"}
            set types {}
            foreach t {cell_delay net_delay} {if {[dict exists $f $t]} {lappend types $t}}
            if {$types eq ""} {set types {cell_delay net_delay}}
            set paths {}
            foreach t {data clock} {if {[dict exists $f $t]} {lappend paths $t}}
            if {$paths eq ""} {set paths {data clock}}
            foreach t $types {
                foreach p $paths {
                    foreach rf [risefall $f] {dict set m derate $el $t $p $rf $v}
                }
            }
            return ""
        }
        set_max_transition - set_max_capacitance - set_max_fanout {
            lassign [opts $name $args {} {}] f pos
            if {[llength $pos] != 2} {error "SDC: $name $args"}
            set v [num $name [lindex $pos 0]]
            set d [objects [lindex $pos 1] design]
            dict set m [string range $name 4 end] $d $v
            return ""
        }
        default {error "SDC: command $name is not one of the eslice specification, section 9"}
    }
}

proc eslice::block::sdc::unknown {name args} {
    error "SDC: command $name is not one of the eslice specification, section 9"
}

proc eslice::block::sdc::minmax {f} {
    set l {}
    foreach s {max min} {if {[dict exists $f $s]} {lappend l $s}}
    if {$l eq ""} {set l {max min}}
    return $l
}

proc eslice::block::sdc::risefall {f} {
    set l {}
    foreach s {rise fall} {if {[dict exists $f $s]} {lappend l $s}}
    if {$l eq ""} {set l {rise fall}}
    return $l
}

# Read an SDC file against the design's ports (dict name -> input|output).
proc eslice::block::sdc_model {file ports} {
    set text [eslice::slurp $file]
    set eslice::block::sdc::ports $ports
    set eslice::block::sdc::m [dict create design "" clocks {} uncertainty {} \
        propagated {} input_delay {} output_delay {} input_transition {} load {} \
        derate {} max_transition {} max_capacitance {} max_fanout {}]
    set i [interp create -safe]
    # Only the SDC commands of section 9 (and Tcl's own) exist in there.
    foreach c {current_design get_ports get_clocks all_clocks all_inputs all_outputs
               create_clock set_clock_uncertainty set_propagated_clock
               set_input_delay set_output_delay set_input_transition set_load
               set_timing_derate set_max_transition set_max_capacitance set_max_fanout} {
        interp alias $i $c {} eslice::block::sdc::cmd $c
    }
    # Any other command, an SDC one among them, is not section 9's.
    interp alias $i unknown {} eslice::block::sdc::unknown
    foreach c {puts} {catch {interp hide $i $c}}
    set code [catch {interp eval $i $text} err]
    interp delete $i
    if {$code} {error "block: SDC $file: [lindex [split $err \n] 0]"}
    return $eslice::block::sdc::m
}

proc eslice::block::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

# The differences between an SDC model and section 9, as a list of
# sentences; empty when the SDC is the specification's.
proc eslice::block::sdc_compare {m ports} {
    variable spec
    variable top
    set d {}
    if {[dict get $m design] ne $top} {
        lappend d "current_design is '[dict get $m design]', not $top"
    }
    set clk [dict get $spec clock]
    set clocks [dict get $m clocks]
    if {[dict keys $clocks] ne [list $clk]} {
        lappend d "clocks are {[dict keys $clocks]}, not one clock $clk"
    }
    if {[dict exists $clocks $clk]} {
        set c [dict get $clocks $clk]
        if {[dict get $c ports] ne [list $clk]} {
            lappend d "clock $clk is on {[dict get $c ports]}, not port $clk"
        }
        if {![same [dict get $c period] [dict get $spec period]]} {
            lappend d "clock $clk period [dict get $c period], not [dict get $spec period] ns"
        }
        set w [dict get $c waveform]
        if {$w ne "" && !([llength $w] == 2 && [same [lindex $w 0] 0]
                          && [same [lindex $w 1] [expr {[dict get $spec period] / 2.0}]])} {
            lappend d "clock $clk waveform {$w} is not the default"
        }
    }
    foreach s {setup hold} {
        set u [dict get $m uncertainty]
        if {![dict exists $u $clk $s]} {
            lappend d "no $s clock uncertainty on $clk"
        } elseif {![same [dict get $u $clk $s] [dict get $spec uncertainty]]} {
            lappend d "$s clock uncertainty [dict get $u $clk $s], not [dict get $spec uncertainty] ns"
        }
    }
    dict for {p dir} $ports {
        if {$dir eq "input" && $p ne $clk} {
            lappend d {*}[eslice::block::delay_diff $m input_delay $p $clk [dict get $spec input_delay]]
        }
        if {$dir eq "output"} {
            lappend d {*}[eslice::block::delay_diff $m output_delay $p $clk [dict get $spec output_delay]]
            set l [dict get $m load]
            foreach mm {max min} {
                if {![dict exists $l $p $mm]} {
                    lappend d "no $mm load on output $p"
                } elseif {![same [dict get $l $p $mm] [dict get $spec load]]} {
                    lappend d "load [dict get $l $p $mm] on $p ($mm), not [dict get $spec load] pF"
                }
            }
        }
        if {$dir eq "input"} {
            set t [dict get $m input_transition]
            foreach mm {max min} {
                foreach rf {rise fall} {
                    if {![dict exists $t $p $mm $rf]} {
                        lappend d "no $mm $rf input transition on $p"
                    } elseif {![same [dict get $t $p $mm $rf] [dict get $spec input_transition]]} {
                        lappend d "input transition [dict get $t $p $mm $rf] on $p ($mm $rf), not [dict get $spec input_transition] ns"
                    }
                }
            }
        }
    }
    if {[dict exists $m input_delay $clk]} {lappend d "an input delay on the clock port $clk"}
    foreach key {input_delay output_delay input_transition load} {
        foreach p [dict keys [dict get $m $key]] {
            if {![dict exists $ports $p]} {lappend d "$key on $p, which is not a port of $top"}
        }
    }
    set der [dict get $m derate]
    foreach el {early late} {
        set want [dict get $spec derate_$el]
        foreach t {cell_delay net_delay} {
            foreach pth {data clock} {
                foreach rf {rise fall} {
                    if {![dict exists $der $el $t $pth $rf]} {
                        lappend d "no $el timing derate ($t $pth $rf)"
                    } elseif {![same [dict get $der $el $t $pth $rf] $want]} {
                        lappend d "$el timing derate [dict get $der $el $t $pth $rf] ($t $pth $rf), not $want"
                    }
                }
            }
        }
    }
    foreach {k unit} {max_transition ns max_capacitance pF max_fanout {}} {
        set v [dict get $m $k]
        if {[dict keys $v] ne [list $top]} {
            lappend d "$k is set on {[dict keys $v]}, not on the design $top alone"
        }
        if {[dict exists $v $top] && ![same [dict get $v $top] [dict get $spec $k]]} {
            lappend d [string trim "$k [dict get $v $top], not [dict get $spec $k] $unit"]
        }
    }
    return $d
}

proc eslice::block::delay_diff {m key p clk want} {
    set d {}
    set x [dict get $m $key]
    foreach mm {max min} {
        foreach rf {rise fall} {
            if {![dict exists $x $p $mm $rf]} {
                lappend d "no $key ($mm $rf) on $p"
                continue
            }
            lassign [dict get $x $p $mm $rf] c v
            if {$c ne [list $clk]} {lappend d "$key on $p is relative to {$c}, not $clk"}
            if {![same $v $want]} {lappend d "$key $v on $p ($mm $rf), not $want ns"}
        }
    }
    return $d
}

# The corner table in use (make variables of the flow) against section 9:
# each corner's Liberty files are the kit's standard cells of that corner,
# where they lie, and the macro's Liberty of that corner; one RC set (the
# platform's) serves both corners.  Returns a list of differences.
proc eslice::block::corner_compare {vars macro mdir} {
    variable corners
    set d {}
    set kitlib [file join [eslice::kit] libs.ref sg13g2_stdcell lib]
    if {[dict get $vars CORNERS] ne "typ slow"} {
        lappend d "the flow's CORNERS are '[dict get $vars CORNERS]', not 'typ slow'"
    }
    dict for {c want} $corners {
        set libs [dict get $vars [string toupper $c]_LIB_FILES]
        set expect [list [file join $kitlib [dict get $want kit].lib] \
                        [file join $mdir ${macro}_[dict get $want macro].lib]]
        set got [lmap f $libs {file normalize $f}]
        set exp [lmap f $expect {file normalize $f}]
        if {$got ne $exp} {
            lappend d "$c Liberty files are {[lmap f $libs {file tail $f}]}, not {[lmap f $expect {file tail $f}]} (kit files where they lie)"
        }
    }
    set rcx [dict get $vars RCX_RULES]
    set platrcx [file join [dict get $vars PLATFORM_DIR] rcx_patterns.rules]
    if {[file normalize $rcx] ne [file normalize $platrcx]} {
        lappend d "RC rules are $rcx, not the platform's $platrcx"
    }
    foreach f [list $platrcx [file join [dict get $vars PLATFORM_DIR] setRC.tcl]] {
        if {![file isfile $f]} {lappend d "the platform's RC set lacks $f"}
    }
    lappend d {*}[eslice::block::one_rc_set [file join [eslice::kit] libs.tech parasitics] \
                      [dict get $vars PLATFORM_DIR]]
    return $d
}

# The verdicts say "one RC set, no worst-case RC in the kit" (section 9:
# both corners use the one RC set, and reports say that the kit ships no
# worst-case RC).  That is read here, not assumed: the kit's parasitic
# data (PARADIR, libs.tech/parasitics) must be of the typical corner alone
# (every file named *typ*), every RC rules file of the platform
# (PLATDIR/*rcx*.rules) must hold the same rules, and the platform's
# setRC.tcl must set no RC per corner.  Returns a list of differences.
proc eslice::block::one_rc_set {paradir platdir} {
    set d {}
    if {![file isdirectory $paradir]} {
        return [list "no folder of the kit's parasitic data $paradir"]
    }
    set files {}
    set todo [list $paradir]
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        foreach f [lsort [glob -nocomplain -directory $dir *]] {
            if {[file isdirectory $f]} {lappend todo $f} else {lappend files $f}
        }
    }
    if {[llength $files] == 0} {lappend d "the kit's parasitic data $paradir is empty"}
    foreach f $files {
        if {![string match -nocase *typ* [file tail $f]]} {
            lappend d "the kit ships RC data other than typical ([file tail $f]): section 9's one RC set no longer holds"
        }
    }
    set rules [lsort [glob -nocomplain -directory $platdir *rcx*.rules]]
    if {[llength $rules] == 0} {lappend d "no RC rules file in $platdir"}
    foreach f [lrange $rules 1 end] {
        if {[eslice::slurp $f] ne [eslice::slurp [lindex $rules 0]]} {
            lappend d "the platform holds two RC rule sets ([file tail [lindex $rules 0]], [file tail $f])"
        }
    }
    set setrc [file join $platdir setRC.tcl]
    if {[file isfile $setrc] && [regexp -- {-corner\M} [eslice::slurp $setrc]]} {
        lappend d "the platform's setRC.tcl sets RC per corner"
    }
    return $d
}

# ---------------------------------------------------------------------------
# OpenSTA log (scripts/block_sta.tcl): parse every line, or fail.
# ---------------------------------------------------------------------------

# The least of a list of numbers (the worst slack of several): an empty
# list is an error, never a pass.
proc eslice::block::worst {values} {
    if {[llength $values] == 0} {error "block: no value to take the worst of"}
    set w [lindex $values 0]
    foreach v [lrange $values 1 end] {
        if {$v < $w} {set w $v}
    }
    return $w
}

proc eslice::block::sta_parse {text} {
    set banner {
        {^OpenSTA \S+ .*Copyright}
        {^License GPLv3}
        {^This is free software}
        {^under certain conditions}
        {^This program comes with ABSOLUTELY NO WARRANTY}
    }
    set endrow {^(\S.*?) \(([^()]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$}
    # OpenSTA leaves the slack column of a violated fanout row blank.
    set limrow {^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(?:(-?\d+(?:\.\d+)?) )?\((MET|VIOLATED)\)$}
    set r [dict create sections {} corner "" inputs {} units {} ports {} cells {} macropins {} \
               annotation {} endpoints_max {} endpoints_min {} violators {} limits {}]
    set section ""
    set group ""
    set limit ""
    set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trimright $l]
        if {[regexp {^@@ESLICE section (\S+)$} $l -> s]} {
            if {$s in [dict get $r sections]} {error "STA log: section $s twice (line $n)"}
            dict lappend r sections $s
            set section $s
            set group ""
            set limit ""
            continue
        }
        if {[regexp {^(Warning|Error)\M} $l]} {error "STA log line $n: $l"}
        switch -- $section {
            "" {
                if {$l eq ""} continue
                set ok 0
                foreach b $banner {if {[regexp $b $l]} {set ok 1}}
                if {!$ok} {error "STA log: unparsed line $n before the first section: $l"}
            }
            inputs {
                if {[regexp {^@@ESLICE corner (\S+)$} $l -> c]} {dict set r corner $c; continue}
                if {[regexp {^@@ESLICE input (.+)$} $l -> f]} {dict lappend r inputs $f; continue}
                if {[regexp {^@@ESLICE missing (.+)$} $l -> f]} {error "STA: input missing: $f"}
                error "STA log: unparsed line $n in inputs: $l"
            }
            read - check_setup {
                # Nothing may be printed while reading, and check_setup
                # prints only what cannot be checked.
                if {$l ne ""} {error "STA log: $section printed: $l"}
            }
            units {
                if {$l eq ""} continue
                if {[regexp {^ (\w+) (\S+)$} $l -> k v]} {dict set r units $k $v; continue}
                error "STA log: unparsed line $n in units: $l"
            }
            ports {
                if {[regexp {^@@ESLICE port (\S+) (input|output|bidirect|inout)$} $l -> p dir]} {
                    dict set r ports $p $dir
                    continue
                }
                if {$l ne ""} {error "STA log: unparsed line $n in ports: $l"}
            }
            cells {
                if {[regexp {^@@ESLICE cell (\S+) (\S+)$} $l -> i c]} {dict set r cells $i $c; continue}
                if {$l ne ""} {error "STA log: unparsed line $n in cells: $l"}
            }
            macro {
                if {[regexp {^@@ESLICE macropin (\S+) (clock|data)$} $l -> pin kind]} {
                    dict set r macropins $pin $kind
                    continue
                }
                if {$l ne ""} {error "STA log: unparsed line $n in macro: $l"}
            }
            annotation {
                if {$l eq ""} continue
                if {[regexp {^Found (\d+) unannotated drivers\.$} $l -> k]} {
                    dict set r annotation unannotated $k
                    continue
                }
                if {[regexp {^Found (\d+) partially unannotated drivers\.$} $l -> k]} {
                    dict set r annotation partial $k
                    continue
                }
                error "STA log: unparsed line $n in annotation: $l"
            }
            endpoints_max - endpoints_min {
                if {$l eq ""} continue
                if {[regexp {^(max_delay/setup|min_delay/hold) group (.+)$} $l -> kind g]} {
                    set want [expr {$section eq "endpoints_max" ? "max_delay/setup" : "min_delay/hold"}]
                    if {$kind ne $want} {error "STA log line $n: $kind group in $section"}
                    set group $g
                    continue
                }
                if {[regexp {^\s+Required\s+Actual$} $l]
                    || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $l]
                    || [regexp {^-+$} $l]} continue
                if {$l eq "No paths found."} continue
                if {[regexp $endrow $l -> ep cell req act slack tag]} {
                    if {$group eq ""} {error "STA log line $n: end point outside a group"}
                    # Slack is required - actual for setup, actual -
                    # required for hold; a swapped column is an error.
                    set calc [expr {$section eq "endpoints_max" ? $req - $act : $act - $req}]
                    if {abs($calc - $slack) > 0.00015} {
                        error "STA log line $n: slack $slack is not [format %.4f $calc]: $l"
                    }
                    if {($tag eq "MET") != ($slack >= 0)} {
                        error "STA log line $n: slack $slack marked $tag"
                    }
                    dict lappend r $section [dict create endpoint $ep cell $cell group $group \
                        required $req actual $act slack $slack tag $tag]
                    continue
                }
                error "STA log: unparsed line $n in $section: $l"
            }
            worst_max - worst_min {
                if {$l eq ""} continue
                set mm [string range $section 6 end]
                if {[regexp "^worst slack $mm (-?\\d+\\.\\d+)$" $l -> v]} {
                    dict set r $section $v
                    continue
                }
                error "STA log: unparsed line $n in $section: $l"
            }
            violators {
                # A clean report is the header and "No paths found.";
                # every other line is kept as a violation.
                if {$l eq "" || [regexp {^Group\s+Slack$} $l] || [regexp {^-+$} $l]} continue
                if {$l eq "No paths found."} {dict set r violators_none 1; continue}
                dict lappend r violators [regsub -all {\s+} [string trim $l] " "]
            }
            limits {
                if {$l eq "" || [regexp {^-+$} $l]} continue
                if {$l in {"max slew" "max capacitance" "max fanout"}} {
                    set limit [lindex $l 1]
                    continue
                }
                if {[regexp {^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$} $l]} continue
                if {[regexp $limrow $l -> pin lim val slack tag]} {
                    if {$limit eq ""} {error "STA log line $n: limit row outside a table"}
                    if {$slack eq ""} {
                        if {$limit ne "fanout"} {error "STA log line $n: no slack: $l"}
                        set slack [expr {$lim - $val}]
                    }
                    if {abs(($lim - $val) - $slack) > 0.00015} {
                        error "STA log line $n: $limit slack $slack is not limit $lim - $val"
                    }
                    if {($tag eq "MET") != ($slack >= 0)} {
                        error "STA log line $n: $limit slack $slack marked $tag"
                    }
                    dict set r limits $limit [dict create pin $pin limit $lim value $val slack $slack tag $tag]
                    continue
                }
                error "STA log: unparsed line $n in limits: $l"
            }
            end {
                if {$l ne ""} {error "STA log: unparsed line $n after the end: $l"}
            }
            default {error "STA log: unknown section $section"}
        }
    }
    set want [list inputs read units ports cells macro annotation check_setup endpoints_max \
                  endpoints_min worst_max worst_min violators limits end]
    if {[dict get $r sections] ne $want} {
        set miss [lmap s $want {expr {$s in [dict get $r sections] ? [continue] : $s}}]
        if {[llength $miss]} {
            error "STA log: section(s) [join $miss {, }] missing (OpenSTA stopped early?)"
        }
        error "STA log: sections out of order: [dict get $r sections]"
    }
    return $r
}

# The verdict of one corner from a parsed log: dict pass 0|1, reasons
# (list), figure (text), worst_setup, worst_hold.
proc eslice::block::sta_judge {p} {
    set why {}
    foreach {k v} {time 1ns capacitance 1pF} {
        if {![dict exists $p units $k] || [dict get $p units $k] ne $v} {
            lappend why "units: $k is not $v (section 9's values are in ns and pF)"
        }
    }
    foreach k {unannotated partial} {
        if {![dict exists $p annotation $k]} {
            lappend why "no count of $k drivers"
        } elseif {[dict get $p annotation $k] != 0} {
            lappend why "[dict get $p annotation $k] $k drivers (SPEF)"
        }
    }
    set ws {}
    foreach {sec wk what} {endpoints_max worst_max setup endpoints_min worst_min hold} {
        set eps [dict get $p $sec]
        if {[llength $eps] == 0} {
            lappend why "no $what end points"
            dict set ws $what ""
            continue
        }
        set w [eslice::block::worst [lmap e $eps {dict get $e slack}]]
        foreach e $eps {
            if {[dict get $e slack] == $w} {set at [dict get $e endpoint]; break}
        }
        set bad [lmap e $eps {expr {[dict get $e slack] < 0 ? [dict get $e endpoint] : [continue]}}]
        if {[llength $bad]} {
            lappend why "$what violated at [llength $bad] end point(s) ([join [lrange $bad 0 2] {, }])"
        }
        if {![dict exists $p $wk]} {
            lappend why "no worst $what slack line"
        } elseif {abs([dict get $p $wk] - $w) > 0.00015} {
            lappend why "worst $what slack [dict get $p $wk] differs from the end points' least $w"
        }
        dict set ws $what [list $w $at [llength $eps]]
    }
    # The macro is timed: a clock reaches it, and every other input pin of
    # it is a setup and a hold end point (its Liberty's checks were read).
    set mp [dict get $p macropins]
    set clk [lmap {pin kind} $mp {expr {$kind eq "clock" ? $pin : [continue]}}]
    set data [lmap {pin kind} $mp {expr {$kind eq "data" ? $pin : [continue]}}]
    if {[llength $clk] == 0} {lappend why "no clock reaches the macro (no input pin of it carries a clock)"}
    if {[llength $data] == 0} {lappend why "no data pin of the macro to time"}
    foreach {sec what} {endpoints_max setup endpoints_min hold} {
        set eps [lmap e [dict get $p $sec] {dict get $e endpoint}]
        set miss [lmap pin $data {expr {$pin in $eps ? [continue] : $pin}}]
        if {[llength $miss]} {
            lappend why "no $what end point on macro pin(s) [join $miss {, }]"
        }
    }
    if {[llength [dict get $p violators]]} {
        set kinds {}
        foreach l [dict get $p violators] {
            if {$l in {"max slew" "max capacitance" "max fanout" "min slew" "min capacitance"
                       "min fanout" "min pulse width" "min period" "max skew"}} {lappend kinds $l}
        }
        lappend why "violators: [expr {[llength $kinds] ? [join $kinds {, }] : [lindex [dict get $p violators] 0]}]"
    } elseif {![dict exists $p violators_none]} {
        lappend why "no violator report"
    }
    foreach k {slew capacitance fanout} {
        if {![dict exists $p limits $k]} {
            lappend why "no max $k figure"
        } elseif {[dict get $p limits $k slack] < 0} {
            lappend why "max $k violated at [dict get $p limits $k pin]"
        }
    }
    set fig ""
    foreach what {setup hold} {
        lassign [dict get $ws $what] w at n
        if {$w ne ""} {append fig [format "%s WS %.4f ns (%s, %d end points); " $what $w $at $n]}
    }
    set lims {}
    foreach {k u} {slew ns capacitance pF fanout {}} {
        if {[dict exists $p limits $k]} {
            lappend lims [string trim "$k [dict get $p limits $k value]/[dict get $p limits $k limit] $u"]
        }
    }
    append fig "max [join $lims {, }]"
    return [dict create pass [expr {[llength $why] == 0}] reasons $why figure $fig \
                worst_setup [lindex [dict get $ws setup] 0] worst_hold [lindex [dict get $ws hold] 0]]
}
