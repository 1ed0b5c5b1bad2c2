package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl blocks.tcl]
source [file join $here .. tcl area.tcl]
source [file join $here .. tcl spectrum.tcl]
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

# NOISE PARAMETERS
# 7.9e-11 V^2 in band is 2.809e-8 FS^2 over the Nyquist band at an OSR of 128, so 1.676e-4 FS
# a sample. K = 3.96e-11 V^2 is 1.1e-10 FS^2.
test noise-parameters {the model's noise comes from the V^2 figures} -body {
    set parameters [blocks::noise_parameters {white_v2 7.9e-11 flicker_k_v2 3.96e-11}]
    format "%.4g %.4g" [dict get $parameters noise_rms] [dict get $parameters flicker_k]
} -result {0.0001676 1.1e-10}

test noise-budget {the budget's K is 2.81e-10 V^2 over 20 Hz to 24 kHz} -body {
    set budget [blocks::noise_budget]
    format "%.3g %.3g %.3g" [dict get $budget white_v2] [dict get $budget flicker_k_v2] \
        [dict get $budget chopped_flicker_v2]
} -result {7.9e-11 3.96e-11 3.1e-13}

test noise-missing {a noise log without flicker_k_v2 fails} -body {
    set log "thermal_band_v2 = 4e-11\nktc_band_v2 = 3.4e-11\nflicker_unchopped_band_v2 = 2.8e-10\nchopped_flicker_band_v2 = 3e-13\n"
    blocks::figures_of $log $blocks::noise_names noise
} -returnCodes error -result {noise: no figure flicker_k_v2}

test noise-garbled {a noise figure that is not a number fails} -body {
    set log "thermal_band_v2 = 4e-11\nktc_band_v2 = nan\nflicker_k_v2 = 3.96e-11\nflicker_unchopped_band_v2 = 2.8e-10\nchopped_flicker_band_v2 = 3e-13\n"
    blocks::figures_of $log $blocks::noise_names noise
} -returnCodes error -result {noise: no figure ktc_band_v2}

# WORST DRAW
test worst-draw-low {the lowest SQNDR is picked, in either order} -body {
    set first [blocks::worst_draw {a {sqndr {sqndr_db 90.1}} b {sqndr {sqndr_db 89.2}}} sqndr sqndr_db low]
    set second [blocks::worst_draw {b {sqndr {sqndr_db 89.2}} a {sqndr {sqndr_db 90.1}}} sqndr sqndr_db low]
    list $first $second
} -result {b b}

test worst-draw-high {the highest THD is picked, in either order} -body {
    set first [blocks::worst_draw {a {thd {thd_dbc -98.0}} b {thd {thd_dbc -96.5}}} thd thd_dbc high]
    set second [blocks::worst_draw {b {thd {thd_dbc -96.5}} a {thd {thd_dbc -98.0}}} thd thd_dbc high]
    list $first $second
} -result {b b}

test worst-draw-garbled {a figure that is not a number fails} -body {
    blocks::worst_draw {a {sqndr {sqndr_db nan}}} sqndr sqndr_db low
} -returnCodes error -match glob -result {a: sqndr_db is 'nan'}

test draw-unknown {an unknown draw fails} -body {
    blocks::draw_arguments nodraw
} -returnCodes error -result {no comparator draw nodraw}

# FLICKER NOISE OF THE MODEL
# One DC run of the model writes OTA1's flicker noise as generated and as int1 integrates it,
# with the offset of the row's limit, 0.01 FS. Bins 4 to 256 of a 65536-point record hold
# 328 Hz to 24.05 kHz, where K / f carries K ln(256.5 / 3.5). One record scatters by about 17%,
# so 24 records are averaged.
set flicker_k [expr {3.96e-11 / 0.36}]
set flicker_records 24
set flicker_path [file join [temporaryDirectory] flicker.txt]
set flicker_failed [catch {
    blocks::run_model [list flicker_k $flicker_k ota1_offset 0.01] \
        [list +dc_fs=0 +dc_clocks=[expr {$flicker_records * 65536}] +flicker_record=$flicker_path]
    set channel [open $flicker_path r]
    set generated {}
    set integrated {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line first second
        lappend generated $first
        lappend integrated $second
    }
    close $channel
    file delete $flicker_path
} flicker_message]

proc band_power {samples records} {
    set total 0.0
    for {set record 0} {$record < $records} {incr record} {
        set powers [spectrum::power_bins [lrange $samples [expr {$record * 65536}] [expr {$record * 65536 + 65535}]]]
        for {set bin 4} {$bin <= 256} {incr bin} { set total [expr {$total + [lindex $powers $bin]}] }
    }
    expr {$total / $records}
}

test flicker-run {the model writes one line a clock} -body {
    if {$flicker_failed} { error $flicker_message }
    llength $generated
} -result [expr {24 * 65536}]

test flicker-band {the generated flicker noise carries K ln(f2 / f1) in band within 10%} -body {
    if {$flicker_failed} { error $flicker_message }
    set ratio [expr {[band_power $generated $flicker_records] / ($flicker_k * log(256.5 / 3.5))}]
    expr {abs($ratio - 1.0) < 0.1 ? "ok" : "in band at $ratio of K ln(f2 / f1)"}
} -result ok

test flicker-chopped {the chopper takes more than 20 dB of it out of the band} -body {
    if {$flicker_failed} { error $flicker_message }
    set plain [band_power $generated 4]
    set chopped [band_power $integrated 4]
    set drop [expr {10.0 * log10($plain / $chopped)}]
    expr {$drop > 20.0 ? "ok" : "only $drop dB"}
} -result ok

test flicker-sign {int1 takes offset and flicker with the sign flipped on every clock} -body {
    if {$flicker_failed} { error $flicker_message }
    set previous 0.0
    set wrong 0
    foreach plain [lrange $generated 0 99999] applied [lrange $integrated 0 99999] {
        set sign [expr {$applied / ($plain + 0.01)}]
        if {abs(abs($sign) - 1.0) > 1e-6 || $sign * $previous > 0.0} { incr wrong }
        set previous $sign
    }
    set wrong
} -result 0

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
