# Sign-off STA of eslice_block at one corner (eslice specification,
# sections 7.11 and 9), run by OpenSTA:
#   sta -no_init -exit <run folder>/sta.tcl
# where sta.tcl (written by tcl/eslice/checks/block.tcl) sets
#   corner   typ or slow
#   libs     the Liberty files of the corner (kit standard cells, macro)
#   netlist  the routed netlist (the flow's 6_final.v)
#   spef     its parasitics (the flow's extract_parasitics, with the
#            platform's one set of RC rules)
#   sdc      the block SDC (flow/block/block.sdc)
#   top      eslice_block
#   macro    the hard macro's cell name (reg1x2)
#   rundir   the folder for the files written here
# and then sources this file.  Every report is framed by a line
# "@@ESLICE section NAME" so that the parser in tcl/eslice/block.tcl
# knows what each line is; it fails on any line it does not recognise (a
# Warning or Error among them), and on a missing section.  The full paths
# go to files of their own (paths_max.rpt, paths_min.rpt), for reading.

proc eslice_section {name} {puts "@@ESLICE section $name"}

eslice_section inputs
puts "@@ESLICE corner $corner"
foreach f [concat $libs [list $netlist $spef $sdc]] {
    if {![file readable $f]} {
        puts "@@ESLICE missing $f"
        exit 1
    }
    puts "@@ESLICE input $f"
}

# Anything OpenSTA prints while reading (a warning about a file, a cell or
# a net) lands in this section, which must stay empty.
eslice_section read
foreach lib $libs {read_liberty $lib}
read_verilog $netlist
link_design $top
read_spef $spef
read_sdc $sdc
# After clock tree synthesis the clock arrives through the routed tree.
set_propagated_clock [all_clocks]

eslice_section units
report_units

# The SDC as OpenSTA holds it, compared with section 9 by the check.
write_sdc -no_timestamp -digits 6 [file join $rundir in_use.sdc]
eslice_section ports
foreach p [get_ports *] {
    puts "@@ESLICE port [get_full_name $p] [get_property $p direction]"
}
eslice_section cells
foreach i [get_cells *] {
    puts "@@ESLICE cell [get_full_name $i] [get_property [get_lib_cells -of_objects $i] name]"
}

# Every input pin of each instance of the macro: "clock" when a clock
# reaches it (the latch enable), else "data"; the check wants a setup and
# a hold end point on every data pin (a Liberty that times nothing leaves
# no end point, and no warning).
eslice_section macro
foreach i [get_cells *] {
    if {[get_property [get_lib_cells -of_objects $i] name] ne $macro} continue
    foreach p [get_pins -of_objects $i] {
        if {[get_property $p direction] ne "input"} continue
        set kind [expr {[llength [get_property $p clocks]] ? "clock" : "data"}]
        puts "@@ESLICE macropin [get_full_name $p] $kind"
    }
}

# Every driver must carry parasitics from the SPEF.
eslice_section annotation
report_parasitic_annotation

# Constraints that cannot be checked (unclocked latches or flip-flops,
# unconstrained endpoints, loops, several clocks on one register).
eslice_section check_setup
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Every timing end point, with its slack (setup, then hold).
eslice_section endpoints_max
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
    -unique_paths_to_endpoint -format end -digits 4
eslice_section endpoints_min
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 \
    -unique_paths_to_endpoint -format end -digits 4

eslice_section worst_max
report_worst_slack -max -digits 4
eslice_section worst_min
report_worst_slack -min -digits 4

# Every violation of any kind: setup, hold, recovery, removal, clock
# gating, pulse width, slew, capacitance, fanout.
eslice_section violators
report_check_types -violators -digits 4

# The pin nearest each design-rule limit (slew, capacitance, fanout).
eslice_section limits
report_check_types -max_slew -max_capacitance -max_fanout -digits 4

# The worst paths in full, for reading (not parsed).
report_checks -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 > [file join $rundir paths_max.rpt]
report_checks -path_delay min -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 > [file join $rundir paths_min.rpt]
eslice_section end
