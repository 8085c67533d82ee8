# Check 7.10: node spacing (eslice specification, sections 7 and 8).
#
# For each pair of the storage nodes X0..X3 of a DICE slice, the least
# edge-to-edge (Euclidean) distance between their drain diffusions, measured
# from build/<cell>/<cell>.gds by scripts/node_spacing.py.  Every pair of
# storage nodes is a sensitive pair (a pair strike flipped the latch for all
# six pairs in the sketches of the design notes, "DICE latch"), so all six
# are judged: each at least 2.0 um (eslice specification, section 7).
# The figure is the least spacing and its pair; all six go to
# build/<cell>/check/spacing/spacing.rpt.  A cell description with no
# storage nodes (nothing to judge), a missing label, a node with no
# diffusion, a missing, short or repeated pair list, a pair of names not
# asked for, a distance that disagrees with its squared value, or a
# missing RESULT line fails.

namespace eval eslice::spacing {
    # eslice specification, section 7, check 7.10: every sensitive node
    # pair at least 2.0 um apart, edge to edge, in Activ.
    variable limit_um 2.0
    # The storage nodes of a DICE slice, as labelled in its layout.
    variable nodes {X0 X1 X2 X3}
}
namespace eval eslice::checks {}

# The least of a list of pairs {a b dist_um d2_dbu2}: returns that element.
# Compared on the exact squared distance; ties keep the first.
proc eslice::spacing::least {pairs} {
    if {[llength $pairs] == 0} {error "spacing: no pairs"}
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[lindex $p 3] < [lindex $best 3]} {set best $p}
    }
    return $best
}

# Measure GDS/TOP; returns a dict: dbu, pairs {{a b um d2} ...}.
proc eslice::spacing::measure {gds top nodes dir} {
    if {![file isfile $gds]} {error "spacing: no GDS $gds"}
    set script [file join $eslice::root scripts node_spacing.py]
    set log [file join $dir node_spacing.out]
    set status [eslice::run $log -ok {0 2} [eslice::python] $script $gds $top {*}$nodes]
    set out [eslice::slurp $log]
    if {$status == 2} {
        set why [lindex [regexp -inline -line {^CANNOT (.*)$} $out] 1]
        if {$why eq ""} {set why "see $log"}
        error "node_spacing.py cannot run: $why"
    }
    return [eslice::spacing::parse $out $nodes $log]
}

# Read the output OUT of node_spacing.py run on NODES (LOG names it in
# errors); returns a dict: dbu, pairs {{a b um d2} ...}, log.  Each pair of
# NODES must be given exactly once, and each distance in um must be the
# square root of its squared distance in database units.
proc eslice::spacing::parse {out nodes log} {
    set n [llength $nodes]
    if {$n < 2} {error "spacing: [llength $nodes] storage node(s) give no pair"}
    set want [expr {$n * ($n - 1) / 2}]
    if {![regexp -line {^RESULT nodes (\d+) pairs (\d+)$} $out -> rn rp]
            || $rn != $n || $rp != $want} {
        error "node_spacing.py printed no RESULT line for $n nodes and $want pairs (log $log)"
    }
    if {![regexp -line {^DBU (\S+)$} $out -> dbu] || ![string is double -strict $dbu] || $dbu <= 0} {
        error "node_spacing.py printed no database unit (log $log)"
    }
    set pairs {}
    set seen {}
    foreach line [regexp -all -inline -line {^PAIR .*$} $out] {
        if {![regexp {^PAIR (\S+) (\S+) (\S+) (\S+) \S+ \S+ \S+ \S+$} $line -> a b um d2]
                || ![string is double -strict $um] || ![string is double -strict $d2]
                || $d2 < 0} {
            error "node_spacing.py: cannot read '$line' (log $log)"
        }
        if {$a ni $nodes || $b ni $nodes || $a eq $b} {
            error "node_spacing.py gave a pair $a-$b of nodes not asked for (log $log)"
        }
        set key [lsort [list $a $b]]
        if {$key in $seen} {error "node_spacing.py gave the pair $a-$b twice (log $log)"}
        lappend seen $key
        # The figure (um) and the judged value (squared database units)
        # must be one distance: printed to 0.1 nm.
        if {abs(sqrt($d2) * $dbu - $um) > 0.00006} {
            error "node_spacing.py: pair $a-$b is $um um but its squared distance $d2 gives\
                   [format %.4f [expr {sqrt($d2) * $dbu}]] um (log $log)"
        }
        lappend pairs [list $a $b $um $d2]
    }
    if {[llength $pairs] != $want} {
        error "node_spacing.py gave [llength $pairs] pairs, not $want (log $log)"
    }
    return [dict create dbu $dbu pairs $pairs log $log]
}

# Judge measured pairs against the limit; writes REPORT; returns a result.
proc eslice::spacing::judge {cell m report} {
    variable limit_um
    set dbu [dict get $m dbu]
    # The limit in squared database units, compared exactly.
    set lim [expr {round($limit_um / $dbu)}]
    set lim2 [expr {$lim * $lim}]
    set lines [list "# Node spacing of $cell: least edge-to-edge distance between the drain" \
                   "# diffusions of each pair of storage nodes (eslice specification, section 7," \
                   "# check 7.10: at least $limit_um um).  Measured by scripts/node_spacing.py." \
                   [format "%-4s %-4s %10s  %s" node node "space_um" verdict]]
    set short {}
    foreach p [dict get $m pairs] {
        lassign $p a b um d2
        set ok [expr {$d2 >= $lim2}]
        if {!$ok} {lappend short "$a-$b"}
        lappend lines [format "%-4s %-4s %10.4f  %s" $a $b $um [expr {$ok ? "ok" : "SHORT"}]]
    }
    lassign [eslice::spacing::least [dict get $m pairs]] la lb lum
    lappend lines [format "least %s-%s %.4f um" $la $lb $lum]
    eslice::spit $report [join $lines \n]\n
    set fig [format "least %.3f um (%s-%s), limit %.1f um" $lum $la $lb $limit_um]
    if {[llength $short]} {
        append fig "; short: [join $short {, }]"
    }
    return [eslice::result 7.10 spacing $cell [expr {[llength $short] == 0}] $fig]
}

# The storage nodes are the builder's "nodes" entry of the cell
# description when it has one, else X0..X3.  A description that lists no
# storage node, or one alone, leaves no pair to judge: the check fails
# (7.10 never passes with nothing measured).
proc eslice::checks::spacing {cell desc} {
    if {[dict exists $desc nodes]} {
        set nodes [dict get $desc nodes]
        if {[llength $nodes] == 0} {
            return [eslice::result 7.10 spacing $cell 0 \
                        "no storage nodes in the cell description (nodes {}): no pair to judge"]
        }
        if {[llength $nodes] < 2} {
            return [eslice::result 7.10 spacing $cell 0 \
                        "one storage node in the cell description ($nodes): no pair to judge"]
        }
    } else {
        set nodes $::eslice::spacing::nodes
    }
    set dir [eslice::builddir $cell check spacing]
    set gds [file join [eslice::builddir $cell] $cell.gds]
    set m [eslice::spacing::measure $gds $cell $nodes $dir]
    return [eslice::spacing::judge $cell $m [file join $dir spacing.rpt]]
}

eslice::register_check {leaf} 7.10 spacing eslice::checks::spacing
