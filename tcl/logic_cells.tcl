# Writes the routed logic as a SPICE netlist of the kit's standard cells, for the power-down testbench.
# The flow's 6_final.v leaves out the physical cells and the supply pins, so OpenROAD writes the
# routed database again with both, and Yosys writes it with write_spice. Each cell is a blackbox
# whose ports follow the kit's own SPICE subcircuit.

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh tcl/logic_cells.tcl OUT"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root build flow]
set work [file join $flow_dir logic_cells]
file mkdir $work
set kit_spice [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# Port order of the netlist, as the logic instance of the top wires it
set ports {VDD VSS clk pd therm_2 therm_1 therm_0 sel_2 sel_1 sel_0 chop rsti dout_1 dout_0 ready}

# FLOW
# NUM_CORES is fixed so that the netlist does not follow the core count of the host. The flow's
# own make does not follow flow/config.mk, so every run starts from empty folders.
foreach folder {objects logs reports results} {
    file delete -force [file join $flow_dir $folder]
}
set env(DARVOX_ROOT) $root
set env(TMPDIR) /tmp
set flow [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$flow_dir NUM_CORES=2]
if {[catch {exec {*}$flow >& [file join $flow_dir flow.log]} message]} {
    puts stderr "flow failed, see [file join $flow_dir flow.log]: $message"
    exit 1
}
set results [file join $flow_dir results ihp-sg13g2 darvox_logic base]
foreach name {6_final.odb 6_final.v} {
    if {![file exists [file join $results $name]]} {
        puts stderr "flow left no [file join $results $name]"
        exit 1
    }
}

# ROUTED NETLIST WITH SUPPLIES AND PHYSICAL CELLS
set f [open $work/write.tcl w]
puts $f "read_db [file join $results 6_final.odb]"
puts $f "write_verilog -include_pwr_gnd $work/routed.v"
close $f
exec openroad -exit -no_init $work/write.tcl >& $work/write.log

proc instances {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set found {}
    foreach {match type} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s} $text] { lappend found $type }
    return $found
}
set routed [instances $work/routed.v]
set logic [instances [file join $results 6_final.v]]
set logic_types [lsort -unique $logic]
set routed_logic [lmap type $routed { if {$type ni $logic_types} continue; set type }]
if {[lsort $routed_logic] ne [lsort $logic]} {
    puts stderr "the routed netlist and 6_final.v disagree on the logic cells"
    exit 1
}

# CELL STUBS FROM THE KIT SPICE
set f [open $kit_spice]
set subcircuits [dict create]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set subcircuits $name [regexp -all -inline {\S+} $pins]
    }
}
close $f
set f [open $work/stubs.v w]
foreach type [lsort -unique $routed] {
    if {![dict exists $subcircuits $type]} {
        puts stderr "the kit SPICE has no subcircuit $type"
        exit 1
    }
    set pins [dict get $subcircuits $type]
    puts $f "(* blackbox *) module $type ([join $pins {, }]);"
    foreach pin $pins { puts $f "  inout $pin;" }
    puts $f "endmodule"
}
close $f

# YOSYS
set f [open $work/cells.ys w]
puts $f [join [list "read_verilog -lib $work/stubs.v" "read_verilog $work/routed.v" \
    "hierarchy -check -top darvox_logic" "setattr -mod -unset top darvox_logic" \
    "write_spice -big_endian -pos constant_one -neg constant_zero $work/yosys.spice"] \n]
close $f
exec yosys -q -s $work/cells.ys >@ stdout 2>@ stderr

# NAMES FOR NGSPICE
# Bus bits and the escaped flip-flop names become plain words, and the subcircuit gets the port
# order of the top.
set f [open $work/yosys.spice]
set text [read $f]
close $f
# Yosys writes a pin that the netlist leaves out as constant_zero and an empty one as _NC.
# Clock tree synthesis may add dummy loads (instances clkload*, an inverter or buffer on a clock
# net whose output is open by design) to balance the tree. The open output of each becomes a node
# of its own; any other open pin or constant is an error.
set f [open $work/routed.v]
set dummy_types [lmap {match type} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+clkload\d+\s} [read $f]] { set type }]
close $f
set open_outputs 0
set named {}
foreach line [split $text \n] {
    if {[regexp {_NC\d+} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set type [lindex $words end]
        set nodes [lrange $words 1 end-1]
        set pins [expr {[dict exists $subcircuits $type] ? [dict get $subcircuits $type] : {}}]
        set open [lsearch -all -regexp $nodes {^_NC\d+$}]
        set input [lsearch -exact $pins A]
        if {$type ni $dummy_types || [llength $open] != 1 || [lindex $pins [lindex $open 0]] ni {X Y}
            || $input < 0 || ![string match clknet_* [lindex $nodes $input]]} {
            puts stderr "the routed netlist has an open pin outside a clock dummy load: $line"
            exit 1
        }
        incr open_outputs
        set line [regsub {_NC(\d+)} $line {clkload_open\1}]
    }
    lappend named $line
}
set text [join $named \n]
if {$open_outputs != [llength $dummy_types]} {
    puts stderr "[llength $dummy_types] clock dummy loads in the routed netlist, $open_outputs open outputs"
    exit 1
}
if {[regexp {constant_(one|zero)|_NC\d+} $text]} {
    puts stderr "the routed netlist has a constant or an open pin, see $work/yosys.spice"
    exit 1
}
set lines {}
lappend lines "* darvox_logic as the kit's standard cells. Generated by tcl/logic_cells.tcl from" \
    "* the routed flow database with OpenROAD and Yosys; do not edit, run make cells-copy."
set count 0
foreach line [split $text \n] {
    if {[string match "\\**" $line] || [string trim $line] eq ""} continue
    set line [regsub -all {\[([0-9]+)\]} $line {_\1}]
    set line [regsub -all {([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)} $line {\1_\2}]
    set line [regsub -all {\$} $line _]
    if {[regexp {^\.SUBCKT\s+darvox_logic\s+(.*)$} $line -> found]} {
        if {[lsort [regexp -all -inline {\S+} $found]] ne [lsort $ports]} {
            puts stderr "the routed netlist has the ports $found"
            exit 1
        }
        set line ".SUBCKT darvox_logic_cells [join $ports]"
    } elseif {[string match ".ENDS*" $line]} {
        set line ".ENDS darvox_logic_cells"
    } elseif {[string match "X*" $line]} {
        incr count
    }
    lappend lines $line
}
if {$count != [llength $routed]} {
    puts stderr "the SPICE netlist has $count cells, the routed netlist [llength $routed]"
    exit 1
}
set f [open $out w]
puts $f [join $lines \n]
close $f
