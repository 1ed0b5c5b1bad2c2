# Amplitude and weight sweeps of the loop model with slow-corner parameters, written to a note.
# With --schematic the model bench simulates every block as its schematic, int1 included.
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]
source [file join $root tcl spectrum.tcl]

cd $root
set note [file join $root doc notes amplitude-sweep.md]
set out [file join build sweep signoff]
set work [file join $root build sweep]
file mkdir $work
set flags {}
if {$argv eq "--schematic"} {
    set flags --schematic
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh tcl/sweep.tcl ?--schematic?"
    exit 2
}

# SLOW-CORNER PARAMETERS
# The model bench at slow derives them from its block runs and leaves them in its run folder.
# The choice of weights takes the noise budget, so the bench runs with noise_budget=1. signoff
# sim exits non-zero when a row misses, so the bench's own failure is read from its log.
set command [list signoff sim signoff/darvox.toml model --corner slow --at noise_budget=1 -j 1 --out $out {*}$flags]
catch {exec {*}$command 2>@1} log
puts $log
set run [glob -nocomplain -type d [file join $root $out spec model slow*]]
if {[string match "*exited with*" $log] || [llength $run] != 1 || ![file exists [file join $run model_parameters.txt]]} {
    puts stderr "the model bench at slow failed"
    exit 1
}
set parameters {}
set channel [open [file join $run model_parameters.txt] r]
foreach line [split [string trim [read $channel]] \n] {
    dict set parameters {*}$line
}
close $channel
foreach key {a1 a2 k1 k2 noise_rms flicker_k ota1_offset offset_sigma unit_sigma dither_steps} {
    if {![dict exists $parameters $key]} { error "no $key in the model bench's parameters" }
}
if {![regexp -line {^sqndr_db = (\S+)$} [blocks::read_text [file join $run command.log]] -> bench_sqndr]} {
    error "the model bench at slow printed no sqndr_db"
}

# MEASURED COMPARATOR SPREAD
# The quant_offset bench with 30 mismatch samples at tt gives the spread of each comparator's
# offset. The widest of the three sets the sigma of a second set of draws below.
set offsets_out [file join build sweep offsets]
set command_offsets [list signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30 -j [exec nproc] --out $offsets_out {*}$flags]
catch {exec {*}$command_offsets 2>@1} log_offsets
set samples [glob -nocomplain [file join $root $offsets_out spec quant_offset tt_sample_* run.log]]
if {[llength $samples] != 30} {
    puts stderr "the quant_offset bench left [llength $samples] samples, not 30"
    exit 1
}
set spreads {}
foreach index {0 1 2} {
    set values {}
    foreach path $samples {
        if {![regexp -line "^vos${index}_mv = (\\S+)\$" [blocks::read_text $path] -> value]} {
            error "$path: no vos${index}_mv"
        }
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    lappend spreads [expr {sqrt($square / 29.0)}]
}
set measured_sigma_mv [tcl::mathfunc::max {*}$spreads]
set measured_sigma_fs [expr {$measured_sigma_mv / 150.0}]

# One record for each comparator draw. A point is stable when, in every draw, both integrator
# states stay within 1.5 FS and the record keeps its tone. SQNDR and THD are the worst of the
# draws, and the peaks the largest.
proc measure {parameters amplitude} {
    set path [file join $::work codes.txt]
    set results {}
    set stable 1
    set peaks {x1_peak_fs 0.0 x2_peak_fs 0.0 y_peak_fs 0.0}
    foreach name [dict keys $blocks::draws] {
        set arguments [list +record=$path +amplitude_dbfs=$amplitude {*}[blocks::draw_arguments $name]]
        set figures [blocks::run_model $parameters $arguments]
        set figures [dict merge $figures [spectrum::analyse [spectrum::read_codes $path]]]
        dict set results $name run $figures
        if {[dict get $figures x1_peak_fs] >= 1.5 || [dict get $figures x2_peak_fs] >= 1.5
                || abs([dict get $figures signal_dbfs] - $amplitude) >= 1.0} {
            set stable 0
        }
        dict for {key value} $peaks {
            dict set peaks $key [expr {max($value, [dict get $figures $key])}]
        }
    }
    set worst_sqndr [dict get $results [blocks::worst_draw $results run sqndr_db low] run sqndr_db]
    set worst_thd [dict get $results [blocks::worst_draw $results run thd_dbc high] run thd_dbc]
    dict merge $peaks [dict create sqndr_db $worst_sqndr thd_dbc $worst_thd stable $stable]
}

proc row {figures amplitude} {
    format "| %s | %.3f | %.1f | %.1f | %.2f | %.2f | %.2f | %s |" $amplitude \
        [expr {pow(10.0, $amplitude / 20.0)}] [dict get $figures sqndr_db] [dict get $figures thd_dbc] \
        [dict get $figures x1_peak_fs] [dict get $figures x2_peak_fs] [dict get $figures y_peak_fs] \
        [expr {[dict get $figures stable] ? "yes" : "no"}]
}

# AMPLITUDE SWEEP AT THE BUILT WEIGHTS
set amplitudes {-60 -50 -40 -30 -20 -12 -9 -6 -5 -4 -3.5 -3 -2.5 -2 -1.8 -1.6 -1.41 -1.2 -1 -0.8 -0.6 -0.4 -0.2 0}
set amplitude_rows {}
set stable_to ""
set broken no
set table [open [file join $work amplitude.txt] w]
set measured [dict replace $parameters offset_sigma $measured_sigma_fs]
set worst_measured_sqndr ""
set worst_measured_thd ""
foreach amplitude $amplitudes {
    set figures [measure $parameters $amplitude]
    set spread [measure $measured $amplitude]
    lappend amplitude_rows "[row $figures $amplitude] [format {%.1f | %.1f |} [dict get $spread sqndr_db] [dict get $spread thd_dbc]]"
    puts $table "$amplitude [dict get $figures sqndr_db] [dict get $figures thd_dbc]"
    if {$amplitude == -2} { set worst_measured_sqndr [dict get $spread sqndr_db] }
    if {$amplitude == -3} { set worst_measured_thd [dict get $spread thd_dbc] }
    if {![dict get $figures stable]} { set broken yes }
    if {$amplitude == -2} { set built_sqndr [dict get $figures sqndr_db] }
    if {!$broken} { set stable_to $amplitude }
    puts [lindex $amplitude_rows end]
}
close $table

# WEIGHTS AT -2 DBFS
# The best pair is the one with the highest worst-draw SQNDR that is stable at 0.85 FS and
# keeps x2 within the 0.6 V (1 FS) that both OTAs are designed for.
set weight_rows {}
set candidates {}
set best {}
foreach a1 {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} {
    foreach a2 {0.4 0.5 0.6 0.7 0.8 1.0} {
        set trial [dict replace $parameters a1 $a1 a2 $a2]
        set at_two [measure $trial -2]
        set at_range [measure $trial -1.41]
        set sqndr [dict get $at_two sqndr_db]
        if {[dict get $at_range stable] && [dict get $at_two x2_peak_fs] < 1.0} {
            lappend candidates [list $a1 $a2 $sqndr]
            if {![llength $best] || $sqndr > [lindex $best 2]} { set best [list $a1 $a2 $sqndr] }
        }
        lappend weight_rows [format "| %.1f | %.1f | %.1f | %.1f | %.2f, %.2f, %.2f | %s |" $a1 $a2 \
            [dict get $at_two sqndr_db] [dict get $at_two thd_dbc] [dict get $at_two x1_peak_fs] \
            [dict get $at_two x2_peak_fs] [dict get $at_two y_peak_fs] \
            [expr {[dict get $at_range stable] ? "yes" : "no"}]]
        puts [lindex $weight_rows end]
    }
}

# NOTE
set commit [exec git -C $root describe --always --dirty]
set built_a1 [dict get $parameters a1]
set built_a2 [dict get $parameters a2]
set noise_v2 [expr {[dict get $parameters noise_rms] ** 2 * $blocks::full_scale_v2 / $blocks::osr}]
set flicker_v2 [expr {[dict get $parameters flicker_k] * $blocks::full_scale_v2}]
set channel [open $note w]
puts $channel "# Amplitude sweep of the loop model (generated)"
puts $channel ""
if {$flags eq "--schematic"} {
    set invocation "`tclsh tcl/sweep.tcl --schematic`"
} else {
    set invocation "`make sweep`"
}
puts $channel "This file is written by tcl/sweep.tcl, here run as $invocation on commit $commit. The loop model takes"
puts $channel "its parameters from the model bench at the slow corner (`[join $command { }]`),"
if {$flags eq "--schematic"} {
    puts $channel "which derives them from its block runs with every block as its schematic, int1 included."
} else {
    puts $channel "which derives them from its block runs with the extracted int1 and the other blocks as schematics."
}
puts $channel "The noise is the noise budget at 85 C, an estimate, not the noise bench: white"
puts $channel "[format %.2g $noise_v2] V^2 in band and OTA1 flicker noise of K = [format %.3g $flicker_v2] V^2, which the model chops with the"
puts $channel "logic's CHOP. OTA1's offset is the offset row's limit (6 mV), chopped as well. The DAC unit"
puts $channel "sigma is [dict get $parameters unit_sigma] and the dither [dict get $parameters dither_steps] of a quantiser step. Every figure comes from the model:"
puts $channel "one seeded record of 65536 points with the tone at bin 81 for each of [dict size $blocks::draws] comparator offset"
puts $channel "draws at their budget (10 mV at 3 sigma) around the nominal offsets of the quant_offset bench,"
puts $channel "each draw with its own DAC unit draw. SQNDR and THD are the worst of the draws, and the peaks the"
puts $channel "largest. A point counts as stable when, in every draw, the sampled x1 and x2 stay within 1.5 FS"
puts $channel "and the tone keeps its level. The draws assume the budget that the comparator offset rows hold"
puts $channel "the circuit to. The last two columns take five more draws with the same seeds at the measured"
puts $channel "spread instead: the quant_offset bench at tt with 30 mismatch samples (`[join $command_offsets { }]`)"
puts $channel "gave sigmas of [join [lmap value $spreads {format %.2f $value}] {, }] mV for Q0, Q1 and Q2, and the draws take the widest,"
puts $channel "[format %.2f $measured_sigma_mv] mV ([format %.4f $measured_sigma_fs] FS of y). Over those draws the worst SQNDR at -2 dBFS is"
puts $channel "[format %.1f $worst_measured_sqndr] dB and the worst THD at -3 dBFS is [format %.1f $worst_measured_thd] dBc."
puts $channel ""
puts $channel "## Against amplitude"
puts $channel ""
puts $channel "Weights as built: a1 = [format %.3f $built_a1], a2 = [format %.3f $built_a2]. The loop is stable up to $stable_to dBFS"
puts $channel "([format %.2f [expr {pow(10.0, $stable_to / 20.0)}]] FS) in this sweep. The model bench itself read [format %.1f $bench_sqndr] dB at -2 dBFS in"
puts $channel "the same run."
puts $channel ""
puts $channel "| Input (dBFS) | Input (FS) | SQNDR, worst draw (dB) | THD, worst draw (dBc) | x1 peak (FS) | x2 peak (FS) | y peak (FS) | Stable | SQNDR, measured spread (dB) | THD, measured spread (dBc) |"
puts $channel "|---|---|---|---|---|---|---|---|---|---|"
foreach line $amplitude_rows { puts $channel $line }
puts $channel ""
puts $channel "## Weights at -2 dBFS"
puts $channel ""
puts $channel "The same parameters with other feedforward weights. Stable at 0.85 FS is the point at -1.41 dBFS."
puts $channel ""
puts $channel "| a1 | a2 | SQNDR, worst draw (dB) | THD, worst draw (dBc) | peaks x1, x2, y (FS) | Stable at 0.85 FS |"
puts $channel "|---|---|---|---|---|---|"
foreach line $weight_rows { puts $channel $line }
puts $channel ""
puts $channel "## Choice"
puts $channel ""
# Differences under about 0.5 dB are within the scatter of the worst of five records.
if {[llength $best]} {
    lassign $best best_a1 best_a2 best_sqndr
    set near_best {}
    set built_close no
    foreach candidate $candidates {
        lassign $candidate a1 a2 sqndr
        if {$best_sqndr - $sqndr <= 0.5} {
            lappend near_best "a1 = $a1, a2 = $a2 ([format %.1f $sqndr] dB)"
            if {abs($a1 - $built_a1) < 0.02 && abs($a2 - $built_a2) < 0.02} { set built_close yes }
        }
    }
    puts $channel "The best pair that is stable at 0.85 FS and keeps x2 within 1 FS is a1 = $best_a1, a2 = $best_a2, at"
    puts $channel "[format %.1f $best_sqndr] dB. The pairs within 0.5 dB of it, about the scatter of the worst of five seeded records"
    puts $channel "(loop-model.md), are [join $near_best {, }]."
    if {abs($built_a1 - $best_a1) < 0.02 && abs($built_a2 - $best_a2) < 0.02} {
        puts $channel "The summing capacitors hold the best pair."
    } elseif {$built_close} {
        puts $channel "The summing capacitors hold a1 = [format %.1f $built_a1], a2 = [format %.1f $built_a2], one of them."
    } else {
        puts $channel "The summing capacitors hold a1 = [format %.2f $built_a1], a2 = [format %.2f $built_a2], which is not within 0.5 dB of the best pair."
    }
    puts $channel "The weights as built read [format %.1f $built_sqndr] dB at -2 dBFS in the amplitude sweep above."
} else {
    puts $channel "No pair is stable at 0.85 FS with x2 within 1 FS."
}
close $channel
puts "wrote $note"
