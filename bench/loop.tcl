# Whole macro at one DC input from power-down, and the loop model from the same state at READY.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]

set clocks 128

if {[catch {
    set dc_fs [blocks::need_env SIGNOFF_DC_FS]

    # MODEL PARAMETERS AT THIS CORNER
    # The runs of the comparison have a DC input, no noise, no dither, no OTA1 offset and no
    # mismatch.
    set parameters [blocks::loop_parameters no]
    dict set parameters noise_rms 0
    dict set parameters flicker_k 0
    dict set parameters ota1_offset 0
    dict set parameters offset_sigma 0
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
# Every figure of the deck passes through, in its order.
dict for {key value} $loop {
    puts "$key = $value"
}
puts "model_mean_fs = [dict get $model mean_fs]"
puts "model_x1_peak_fs = [dict get $model x1_peak_fs]"
puts "model_x2_peak_fs = [dict get $model x2_peak_fs]"
puts "model_gap_fs = [format %.6g [expr {abs([dict get $model mean_fs] - [dict get $loop mean_fs])}]]"
