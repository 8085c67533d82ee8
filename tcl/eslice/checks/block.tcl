# Check 7.11 (eslice specification, section 7): the tile as a hard macro in
# a small OpenROAD block (flow/block/, built by eslice::block::build into
# build/block/), signed off with
#   block-sdc       the SDC (flow/block/block.sdc, read as the flow's
#                   configuration names it) and the corner table in use
#                   (the flow's own make variables) against section 9
#   block-drc       the kit's run_drc.py --no_density, extra rules on
#                   (eslice::drc::run), on the merged GDS: zero errors
#   block-antenna   the kit's antenna rules (run_drc.py's antenna deck,
#                   eslice::drc::antenna) on the merged GDS: zero errors
#   block-lvs       the kit's run_lvs.py --run_mode=deep on the merged GDS
#                   against build/block/block.cdl: match (read from the
#                   .lvsdb and from run_lvs.py's summary, which must agree;
#                   run_lvs.py exits 0 on a mismatch), as check 7.2 runs
#                   and reads it (checks/lvs.tcl)
#   block-sta-typ   OpenSTA on the routed netlist with its SPEF and the SDC
#   block-sta-slow  at each corner of section 9: no setup, hold, recovery,
#                   removal, clock-gating, slew, capacitance or fanout
#                   violation, nothing unconstrained, every driver
#                   annotated, every data pin of the macro a setup and a
#                   hold end point and a clock on the macro, the netlist's
#                   ports the design's, the SDC that OpenSTA holds equal
#                   to section 9, and the one RC set read from the kit
#                   and the platform
# Each returns one verdict line; anything that cannot be read or run is a
# FAIL.  Work files: build/block/check/NAME/.

source [file join $eslice::pkgdir block.tcl]

namespace eval eslice::checks {}

# The design's ports, from the top module of the flow's Verilog.
proc eslice::block::design_ports {} {
    variable top
    return [eslice::block::verilog_ports [file join $eslice::root flow block eslice_block.v] $top]
}

# block-sdc: the SDC file the flow's configuration names, and the flow's
# corner table, against section 9.
proc eslice::checks::block_sdc {cell desc} {
    set macro [expr {[dict exists $desc macro] ? [dict get $desc macro] : "reg1x2"}]
    set mdir [expr {[dict exists $desc macro_dir] ? [dict get $desc macro_dir]
                    : [file join $eslice::root build $macro]}]
    set dir [eslice::builddir $cell check sdc]
    set vars [eslice::block::make_vars $macro $mdir {SDC_FILE CORNERS TYP_LIB_FILES
        SLOW_LIB_FILES RCX_RULES PLATFORM_DIR} [file join $dir makevars.log]]
    set sdc [dict get $vars SDC_FILE]
    set ports [eslice::block::design_ports]
    set diffs [eslice::block::sdc_compare [eslice::block::sdc_model $sdc $ports] $ports]
    lappend diffs {*}[eslice::block::corner_compare $vars $macro $mdir]
    if {[llength $diffs]} {
        return [eslice::result 7.11 block-sdc $cell 0 \
                    "[llength $diffs] difference(s) from section 9: [join [lrange $diffs 0 2] {; }]"]
    }
    return [eslice::result 7.11 block-sdc $cell 1 \
        "[file tail $sdc] and corners typ, slow as section 9; one RC set ([file tail [dict get $vars RCX_RULES]]), the kit ships no worst-case RC"]
}

# block-drc: the kit's DRC on the merged GDS.
proc eslice::checks::block_drc {cell desc} {
    set gds [eslice::block::path $cell [dict get $desc gds]]
    set r [eslice::drc::run $gds [dict get $desc top] [eslice::builddir $cell check drc]]
    return [eslice::block::drc_result $cell $r]
}

proc eslice::block::drc_result {cell r} {
    return [eslice::result 7.11 block-drc $cell [expr {[dict get $r errors] == 0}] \
                [eslice::drc::figure $r]]
}

# block-antenna: the kit's antenna rules on the merged GDS.
proc eslice::checks::block_antenna {cell desc} {
    set gds [eslice::block::path $cell [dict get $desc gds]]
    set r [eslice::drc::antenna $gds [dict get $desc top] [eslice::builddir $cell check antenna]]
    return [eslice::block::antenna_result $cell $r]
}

proc eslice::block::antenna_result {cell r} {
    return [eslice::result 7.11 block-antenna $cell [expr {[dict get $r errors] == 0}] \
                [eslice::drc::figure $r "in [llength $::eslice::drc::antenna_rules] antenna rules"]]
}

# block-lvs: the kit's run_lvs.py, deep mode, run and read as check 7.2
# runs it (eslice::lvs::klayout_run).
proc eslice::checks::block_lvs {cell desc} {
    set top [dict get $desc top]
    set gds [eslice::block::path $cell [dict get $desc gds]]
    set cdl [eslice::block::path $cell [dict get $desc cdl]]
    foreach f [list $gds $cdl] {
        if {![file isfile $f] || [file size $f] == 0} {error "LVS: no input $f"}
    }
    set v [eslice::lvs::klayout_run $gds $cdl $top [eslice::builddir $cell check lvs]]
    return [eslice::block::lvs_result $cell $v [dict get $v seconds]]
}

proc eslice::block::lvs_result {cell v secs} {
    set pairs [dict get $v pairs]
    set bad [lmap p $pairs {expr {[lindex $p 2] eq "Match" ? [continue] : "[lindex $p 0] [lindex $p 2]"}}]
    if {[dict get $v match]} {
        set fig "match, [llength $pairs] circuits"
    } else {
        set fig "no match ([join [lrange $bad 0 2] {, }]; run_lvs.py status [dict get $v status])"
    }
    if {$secs ne ""} {append fig [format " in %.0f s" $secs]}
    return [eslice::result 7.11 block-lvs $cell [dict get $v match] $fig]
}

# block-sta-CORNER: OpenSTA at one corner.
proc eslice::block::sta {cell desc corner} {
    set name block-sta-$corner
    if {![dict exists $desc corners $corner libs]} {error "STA: no $corner corner in the block's description"}
    if {![dict exists $desc macro]} {error "STA: the block's description names no macro"}
    set libs [dict get $desc corners $corner libs]
    set netlist [eslice::block::path $cell [dict get $desc netlist]]
    set spef [eslice::block::path $cell [dict get $desc spef]]
    set sdc [file join $eslice::root flow block block.sdc]
    if {[llength $libs] < 2} {error "STA: $corner has [llength $libs] Liberty file(s), not the kit's and the macro's"}
    foreach {what f} [concat {*}[lmap l $libs {list Liberty $l}] [list netlist $netlist SPEF $spef SDC $sdc]] {
        if {![file isfile $f] || [file size $f] == 0} {error "STA: no $what $f"}
    }
    set dir [eslice::builddir $cell check sta-$corner]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir sta.tcl]
    eslice::spit $script [join [list \
        [list set corner $corner] [list set libs $libs] [list set netlist $netlist] \
        [list set spef $spef] [list set sdc $sdc] [list set top [dict get $desc top]] \
        [list set macro [dict get $desc macro]] \
        [list set rundir $dir] \
        [list source [file join $eslice::root scripts block_sta.tcl]]] \n]\n
    set log [file join $dir sta.log]
    set status [eslice::run $log -dir $dir -ok {0 1} [eslice::tool sta] -no_init -exit $script]
    if {$status != 0} {
        # OpenSTA stops at the first error of a file it reads: name it.
        set first [lindex [regexp -inline -line {^Error: .*$} [eslice::slurp $log]] 0]
        if {$first eq ""} {set first "no Error line"}
        error "STA: OpenSTA exited $status: $first (log $log)"
    }
    set p [eslice::block::sta_parse [eslice::slurp $log]]
    if {[dict get $p corner] ne $corner} {error "STA: the log is of corner '[dict get $p corner]', not $corner"}
    set j [eslice::block::sta_judge $p]
    set why [dict get $j reasons]
    # The netlist's ports are the design's (the SDC in use is judged on them).
    lappend why {*}[eslice::block::port_diff [dict get $p ports] [eslice::block::design_ports]]
    # The SDC that OpenSTA holds (write_sdc), against section 9.
    set inuse [file join $dir in_use.sdc]
    if {![file isfile $inuse]} {
        lappend why "OpenSTA wrote no in_use.sdc"
    } else {
        set ports [dict get $p ports]
        foreach d [eslice::block::sdc_compare [eslice::block::sdc_model $inuse $ports] $ports] {
            lappend why "SDC in use: $d"
        }
    }
    # The figure says that one RC set serves both corners: read, not assumed.
    if {![dict exists $desc rc setrc]} {error "STA: the block's description names no RC set"}
    foreach x [eslice::block::one_rc_set [file join [eslice::kit] libs.tech parasitics] \
                   [file dirname [dict get $desc rc setrc]]] {
        lappend why "RC: $x"
    }
    set fig "[dict get $j figure]; one RC set, no worst-case RC in the kit"
    if {[llength $why]} {
        return [eslice::result 7.11 $name $cell 0 "[join [lrange $why 0 2] {; }] -- $fig"]
    }
    return [eslice::result 7.11 $name $cell 1 $fig]
}

# Ports HAVE (name -> direction, from OpenSTA) against WANT (the design's):
# a list of differences.
proc eslice::block::port_diff {have want} {
    set d {}
    dict for {n dir} $want {
        if {![dict exists $have $n]} {
            lappend d "the netlist lacks port $n"
        } elseif {[dict get $have $n] ne $dir} {
            lappend d "port $n is [dict get $have $n] in the netlist, $dir in the design"
        }
    }
    dict for {n dir} $have {
        if {![dict exists $want $n]} {lappend d "the netlist has port $n, not in the design"}
    }
    return $d
}

proc eslice::checks::block_sta_typ {cell desc} {
    return [eslice::block::sta $cell $desc typ]
}

proc eslice::checks::block_sta_slow {cell desc} {
    return [eslice::block::sta $cell $desc slow]
}

eslice::register_check {block} 7.11 block-sdc eslice::checks::block_sdc
eslice::register_check {block} 7.11 block-drc eslice::checks::block_drc
eslice::register_check {block} 7.11 block-antenna eslice::checks::block_antenna
eslice::register_check {block} 7.11 block-lvs eslice::checks::block_lvs
eslice::register_check {block} 7.11 block-sta-typ eslice::checks::block_sta_typ
eslice::register_check {block} 7.11 block-sta-slow eslice::checks::block_sta_slow
