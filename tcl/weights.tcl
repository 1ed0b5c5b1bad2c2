# Sweeps the feedforward weights of the ideal loop model at -2 dBFS and writes a generated note.
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]
source [file join $root tcl spectrum.tcl]

set work [file join $root build model weights]
set note [file join $root doc notes weights-ideal.md]
file mkdir $work

# CASES
# The ideal loop has ideal integrators, no offsets and matched DAC units. The drawn cases add
# the comparator offset draws at their budget around zero and a DAC unit sigma of 0.5%, and the
# noisy case also the noise budget at 85 C and OTA1's offset at the row's limit, chopped.
set drawn [dict create offset_sigma $blocks::offset_sigma_fs unit_sigma 0.005]
set noisy [dict merge $drawn [blocks::noise_parameters [blocks::noise_budget]] \
    [dict create ota1_offset $blocks::ota1_offset_fs]]

proc measure {parameters arguments} {
    set path [file join $::work codes.txt]
    set figures [blocks::run_model $parameters [list +record=$path +amplitude_dbfs=-2 {*}$arguments]]
    dict merge $figures [spectrum::analyse [spectrum::read_codes $path]]
}

# Worst SQNDR over the draws, and the largest peaks.
proc worst {parameters} {
    set results {}
    foreach name [dict keys $blocks::draws] {
        dict set results $name run [measure $parameters [blocks::draw_arguments $name]]
    }
    set pick [blocks::worst_draw $results run sqndr_db low]
    dict get $results $pick run
}

proc peaks {figures} {
    format "%.2f, %.2f, %.2f" [dict get $figures x1_peak_fs] [dict get $figures x2_peak_fs] \
        [dict get $figures y_peak_fs]
}

# SWEEP
if {[catch {
    set rows {}
    foreach a1 {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} {
        foreach a2 {0.4 0.5 0.6 0.7 0.8 1.0} {
            set weights [dict create a1 $a1 a2 $a2]
            set ideal [measure $weights {}]
            set with_draws [worst [dict merge $weights $drawn]]
            set with_noise [worst [dict merge $weights $noisy]]
            set row [format "| %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %s |" $a1 $a2 \
                [dict get $ideal sqndr_db] [dict get $ideal thd_dbc] [dict get $with_draws sqndr_db] \
                [dict get $with_noise sqndr_db] [peaks $ideal]]
            lappend rows $row
            puts $row
        }
    }
} message]} {
    puts stderr "weights: $message"
    exit 1
}

# NOTE
set budget [blocks::noise_budget]
set channel [open $note w]
puts $channel "# Feedforward weights of the ideal loop at -2 dBFS (generated)"
puts $channel ""
puts $channel "This file is written by `make weights` (tcl/weights.tcl) from the loop model in model/, run at"
puts $channel "[clock format [clock seconds] -format %Y-%m-%d -gmt 1] on commit [exec git -C $root describe --always --dirty]. Each entry comes from model runs"
puts $channel "of 65536 points with the tone at bin 81 and -2 dBFS, ideal integrators and sampler, and dither"
puts $channel "of 0.05 of a quantiser step. Peaks are the largest sampled |x1|, |x2| and |y| of the ideal run,"
puts $channel "in full scale. A run that diverges shows a low SQNR and large peaks."
puts $channel ""
puts $channel "- Ideal: no offsets, matched DAC units, no noise."
puts $channel "- Draws: the worst of [dict size $blocks::draws] seeded draws of the comparator offsets at their budget (10 mV at 3 sigma,"
puts $channel "  [format %.4f $blocks::offset_sigma_fs] FS of y, around zero), each with its own DAC unit draw at a sigma of 0.5%."
puts $channel "- Draws and noise: the same draws with the noise budget at 85 C, an estimate: white"
puts $channel "  [format %.2g [dict get $budget white_v2]] V^2 in band and OTA1 flicker noise of K = [format %.3g [dict get $budget flicker_k_v2]] V^2, which the model chops"
puts $channel "  with the logic's CHOP, and OTA1's offset at the offset row's limit (6 mV), chopped as well."
puts $channel ""
puts $channel "The draws assume the budget that the comparator offset rows hold the circuit to. The"
puts $channel "comparators of the schematic miss it (quantizer-comparator-offset.md)."
puts $channel ""
puts $channel "| a1 | a2 | SQNR, ideal (dB) | THD, ideal (dBc) | SQNR, draws (dB) | SQNDR, draws and noise (dB) | peaks x1, x2, y (FS) |"
puts $channel "|---|---|---|---|---|---|---|"
foreach row $rows { puts $channel $row }
close $channel
puts "wrote $note"
