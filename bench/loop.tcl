# Whole macro at one DC input from power-down, and the loop model from the same state at READY.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]

set clocks 128

if {[catch {
    set dc_fs [blocks::need_env SIGNOFF_DC_FS]

    # MODEL PARAMETERS AT THIS CORNER
    # The runs of the comparison have a DC input, no noise, no dither and no mismatch.
    set parameters [blocks::loop_parameters no]
    dict set parameters noise_rms 0
    dict set parameters dither_steps 0
    dict set parameters unit_sigma 0

    # TRANSISTORS
    set loop [blocks::simulate loop bench/loop.sp {mean_fs code_error_fs power_mw x1_peak_fs x2_peak_fs}]

    # MODEL
    set model [blocks::run_model $parameters [list +dc_fs=$dc_fs +dc_clocks=$clocks]]
    if {![dict exists $model mean_fs]} { error "the model printed no mean_fs" }
} message]} {
    puts stderr "loop bench: $message"
    exit 1
}

# FIGURES
foreach key {mean_fs code_error_fs power_mw ready_us x1_peak_fs x2_peak_fs x1_excursion_fs x2_excursion_fs x1_headroom_v x2_headroom_v} {
    if {[dict exists $loop $key]} { puts "$key = [dict get $loop $key]" }
}
puts "model_mean_fs = [dict get $model mean_fs]"
puts "model_x1_peak_fs = [dict get $model x1_peak_fs]"
puts "model_x2_peak_fs = [dict get $model x2_peak_fs]"
puts "model_gap_fs = [format %.6g [expr {abs([dict get $model mean_fs] - [dict get $loop mean_fs])}]]"
