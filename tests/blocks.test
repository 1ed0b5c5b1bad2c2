package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl blocks.tcl]
source [file join $here .. tcl area.tcl]
set netlist [file join $here cases cells_small.spice]

# SWITCH RESISTANCE FIT
test ron-fit-known {the quartic through five points returns its coefficients} -body {
    set levels {-0.85 -0.5 0.0 0.5 0.85}
    set values {}
    foreach u $levels { lappend values [expr {300.0 + 70.0 * $u + 9.0 * $u * $u - 2.0 * pow($u, 3) + 0.5 * pow($u, 4)}] }
    set fit [blocks::ron_fit $levels $values]
    set error 0.0
    foreach got $fit want {300.0 70.0 9.0 -2.0 0.5} { set error [expr {max($error, abs($got - $want))}] }
    expr {$error < 1e-6}
} -result 1

test ron-fit-order {swapping two values changes the odd coefficient's sign} -body {
    set fit [blocks::ron_fit {-0.85 -0.5 0.0 0.5 0.85} {400 370 340 310 280}]
    expr {[lindex $fit 1] < 0}
} -result 1

# CAPACITORS OF THE NETLIST
# 1.5 fF/um2 and 0.04 fF/um of edge: 10u x 10u is 151.6 fF, 20u x 10u 302.4 fF, 10u x 5u 76.2 fF.
test weights {summing weights are the capacitor ratios} -body {
    set ::env(SIGNOFF_NETLIST) $netlist
    set parameters [blocks::netlist_parameters]
    format "%.4f %.4f %.4f %.4g" [dict get $parameters a1] [dict get $parameters a2] \
        [dict get $parameters k2] [dict get $parameters cs]
} -result {1.9947 0.5026 1.0000 3.032e-13}

test capacitor-missing {a capacitor that is not there fails} -body {
    set ::env(SIGNOFF_NETLIST) $netlist
    blocks::capacitance [blocks::capacitors] int1 {expr {[string equal -nocase $name XNONE]}}
} -returnCodes error -match glob -result {no capacitor of int1*}

test no-netlist {a bench run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    blocks::capacitors
} -returnCodes error -match glob -result {SIGNOFF_NETLIST is not set*}

# AREA ESTIMATE
# int2: two 11.2 um squares (250.88 um2), an rppd of 1.8 x 10 um (18 um2) and the quantizer
# inside it (125.44 + 237.44 + 69.44 um2 of capacitors and a 4 x 2 um MOSFET footprint).
test area-devices {device area adds devices and nested subcircuits} -body {
    format %.2f [area::device_area $netlist int2]
} -result 709.20

test area-unknown {an unknown device fails} -body {
    area::device_area $netlist broken
} -returnCodes error -match glob -result {broken: unknown device*}

cleanupTests
