# Macro area: the drawn int1 from its GDS, the other blocks estimated from their netlists.
# An estimate is a block's device area times the ratio of the drawn int1 to its own schematic's
# device area, which holds the routing, the dummies and the spacing of a drawn block.
package require Tcl 8.6

namespace eval area {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Footprint of a device, with its spacing, and the share of a block that routing takes.
    variable mos_extension_um 1.0     ;# source and drain beside each finger
    variable cap_margin_um 1.2        ;# MIM enclosure and spacing
    variable resistor_margin_um 0.8
}

# Returns {subckt {lines}} for every subcircuit of a netlist text, continuation lines joined.
proc area::subcircuits {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set cells {}
    set cell ""
    foreach line $joined {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name]; dict set cells $cell {}; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set cell ""; continue }
        if {$cell ne "" && [regexp -nocase {^\s*x} $line]} { dict lappend cells $cell $line }
    }
    return $cells
}

proc area::value {line key} {
    if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)(u?)" $line -> number micro]} { return "" }
    expr {$micro eq "" ? $number * 1e6 : $number}
}

# Device area of one subcircuit, its instances of other subcircuits included.
proc area::devices {cells cell} {
    variable mos_extension_um
    variable cap_margin_um
    variable resistor_margin_um
    set total 0.0
    foreach line [dict get $cells $cell] {
        set words [regexp -all -inline {\S+} $line]
        set model ""
        foreach word $words {
            if {[string first = $word] >= 0} break
            set model [string tolower $word]
        }
        switch -glob -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                # w is the total width of all fingers
                set width [value $line w]
                set length [value $line l]
                if {$width eq "" || $length eq ""} { error "$cell: MOSFET without w and l: $line" }
                set total [expr {$total + $width * ($length + $mos_extension_um)}]
            }
            cap_cmim {
                set width [value $line w]
                set length [value $line l]
                if {$width eq "" || $length eq ""} { error "$cell: capacitor without a numeric w and l: $line" }
                set total [expr {$total + ($width + $cap_margin_um) * ($length + $cap_margin_um)}]
            }
            rppd {
                set width [value $line w]
                set length [value $line l]
                if {$width eq "" || $length eq ""} { error "$cell: resistor without a numeric w and l: $line" }
                set total [expr {$total + ($width + $resistor_margin_um) * ($length + $resistor_margin_um)}]
            }
            cparasitic {}
            default {
                if {[dict exists $cells $model]} {
                    set total [expr {$total + [devices $cells $model]}]
                } elseif {![string match sg13g2_* $model]} {
                    error "$cell: unknown device $model in: $line"
                }
            }
        }
    }
    return $total
}

# Device area of a subcircuit in um^2, from one or more netlist files.
proc area::device_area {netlists cell} {
    set text ""
    foreach netlist $netlists {
        set channel [open $netlist r]
        append text [read $channel] \n
        close $channel
    }
    set cells [subcircuits $text]
    if {![dict exists $cells $cell]} { error "no subcircuit $cell in $netlists" }
    devices $cells $cell
}

# Drawn area of a GDS: its top cell's bounding box, read with KLayout.
proc area::drawn {gds} {
    global env
    if {![file exists $gds]} { error "no layout at $gds: run make layout" }
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.width(), box.height())
}
    lassign [exec $python -c $script $gds] width height
    expr {$width * $height}
}

# Routed logic block: the die of the flow's configuration.
proc area::logic_die {} {
    variable root
    set channel [open [file join $root flow config.mk] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {DIE_AREA\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> x0 y0 x1 y1]} {
        error "no DIE_AREA in flow/config.mk"
    }
    expr {($x1 - $x0) * ($y1 - $y0)}
}
