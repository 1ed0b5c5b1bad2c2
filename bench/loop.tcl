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
    set loop [blocks::simulate loop bench/loop.sp {mean_fs code_error_fs power_mw x1_peak_fs x2_peak_fs start_x1_fs start_x2_fs}]
    dict set parameters x1_start [dict get $loop start_x1_fs]
    dict set parameters x2_start [dict get $loop start_x2_fs]

    # MODEL
    set model [blocks::run_model $parameters [list +dc_fs=$dc_fs +dc_clocks=$clocks +trace] model_log]
    if {![dict exists $model mean_fs]} { error "the model printed no mean_fs" }

    # CLOCK BY CLOCK
    # Clock 0 is the first that integrates after the reset. The deck reads DOUT at the end of
    # PH2, a clock after the strobe that chose it, so its code of clock n is on its line n + 1.
    set work [file join [blocks::need_env SIGNOFF_DIR] loop]
    set transistor_states [blocks::states_of [blocks::read_text [file join $work run.log]] "loop deck"]
    set model_states [blocks::states_of $model_log "loop model"]
    set x1_gap 0.0
    set x2_gap 0.0
    set first_difference $clocks
    set table [list "# clock code_transistors code_model x1_transistors x1_model x2_transistors x2_model sum_transistors_v y_model chop_transistors chop_model"]
    for {set clock 0} {$clock < $clocks} {incr clock} {
        foreach states [list $transistor_states $model_states] origin {"loop deck" "loop model"} {
            if {![dict exists $states $clock] || ($origin eq "loop deck" && ![dict exists $states [expr {$clock + 1}]])} {
                error "$origin: no state of clock $clock"
            }
        }
        set transistors [dict get $transistor_states $clock]
        set modelled [dict get $model_states $clock]
        set code [dict get $transistor_states [expr {$clock + 1}] code]
        if {$code != [dict get $modelled code] && $first_difference == $clocks} {
            set first_difference $clock
        }
        set x1_gap [expr {max($x1_gap, abs([dict get $transistors x1] - [dict get $modelled x1]))}]
        set x2_gap [expr {max($x2_gap, abs([dict get $transistors x2] - [dict get $modelled x2]))}]
        lappend table [join [list $clock $code [dict get $modelled code] \
            [dict get $transistors x1] [dict get $modelled x1] [dict get $transistors x2] [dict get $modelled x2] \
            [dict get $transistors y] [dict get $modelled y] [dict get $transistors chop] [dict get $modelled chop]]]
    }
    blocks::write_text [file join $work states.txt] "[join $table \n]\n"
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
puts "x1_gap_fs = [format %.6g $x1_gap]"
puts "x2_gap_fs = [format %.6g $x2_gap]"
puts "first_code_difference_clock = $first_difference"
