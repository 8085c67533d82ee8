#### xschemrc of the eslice schematics.
####
#### Read by xschem when it is started in this folder (xschem dice_latch.sch)
#### and given by eslice::views (view cdl) as --rcfile.  It sources the kit's
#### own xschemrc where it lies, under $PDK_ROOT/ihp-sg13g2/libs.tech/xschem
#### (symbol paths: sg13g2_pr/*.sym of the kit, ipin/opin/iopin/lab_pin of
#### xschem's devices library), and adds the project's settings.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "eslice schematics: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
}
set env(PDK) ihp-sg13g2
set eslice_kit_xschemrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file exists $eslice_kit_xschemrc]} {
  error "eslice schematics: the kit's xschemrc is not at $eslice_kit_xschemrc"
}
source $eslice_kit_xschemrc

#### LVS netlist: the top level is a .subckt ("Layout an Inverter in IHP
#### SG13G2 with KLayout including DRC and LVS", section 29).
set top_is_subckt 1

#### Netlists made from the GUI go to build/schematics/ of the repository
#### (build/ holds everything generated; eslice::views gives its own -o).
set netlist_dir [file normalize [file join [file dirname [info script]] .. build schematics]]
file mkdir $netlist_dir

#### Widths of the scaled devices.  dice_latch.sch gives them as
#### tcleval($\{eslice_wn\}u) and tcleval($\{eslice_wp\}u); eslice::views
#### sets eslice_wn and eslice_wp from the options of the built cell.  When
#### the schematic is opened here without them, the defaults of the
#### dice_latch slice (eslice::leaf dice_latch -wn 0.30 -wp 0.45, eslice
#### specification, section 2) are shown.
if {![info exists eslice_wn]} {set eslice_wn 0.30}
if {![info exists eslice_wp]} {set eslice_wp 0.45}
