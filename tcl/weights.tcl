# Sweeps the feedforward weights of the loop model at -2 dBFS and writes a generated note.
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spectrum.tcl]

set binary [file join $root build model obj model_record]
set work [file join $root build model weights]
set note [file join $root doc notes weights-ideal.md]
file mkdir $work
if {![file executable $binary]} {
    puts stderr "no model binary at $binary, run make model first"
    exit 1
}

# NOISE CASES
# In-band noise in V^2 (differential, 0.18 V^2 for a full-scale sine) from the noise testbench
# at slow and 85 C, and the same without OTA1's flicker noise.
set cases {
    ideal        0
    white        1.024e-10
    with_flicker 3.8353e-10
}

proc run_model {binary work arguments} {
    set record [file join $work codes.txt]
    set log [exec $binary +record=$record {*}$arguments]
    foreach name {x1_peak_fs x2_peak_fs y_peak_fs} {
        if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
            error "model printed no $name"
        }
        dict set result $name $value
    }
    set figures [spectrum::analyse [spectrum::read_codes $record]]
    dict merge $result $figures
}

# SWEEP
set rows {}
foreach a1 {1.0 1.2 1.4 1.5 1.6 1.7} {
    foreach a2 {0.4 0.6 0.8 1.0} {
        set row [list $a1 $a2]
        foreach {name noise} $cases {
            set sigma [expr {sqrt($noise * 128 / 0.36)}]
            set result [run_model $binary $work [list +a1=$a1 +a2=$a2 +noise_rms=$sigma +amplitude_dbfs=-2]]
            lappend row [format %.1f [dict get $result sqndr_db]]
            if {$name eq "ideal"} {
                lappend row [format %.1f [dict get $result thd_dbc]]
                set peaks [format "%.2f, %.2f, %.2f" [dict get $result x1_peak_fs] [dict get $result x2_peak_fs] [dict get $result y_peak_fs]]
            }
        }
        lappend row $peaks
        lappend rows $row
        puts $row
    }
}

# NOTE
set channel [open $note w]
puts $channel "# Feedforward weights at -2 dBFS (generated)"
puts $channel ""
puts $channel "This file is written by `make weights` (tcl/weights.tcl) from the loop model in model/, run at"
puts $channel "[clock format [clock seconds] -format %Y-%m-%d -gmt 1] on commit [exec git -C $root rev-parse --short HEAD]. Each entry is one model run of 65536 points with the"
puts $channel "tone at bin 81 and -2 dBFS, ideal integrators and DAC, and dither of 0.05 of a quantiser step. The"
puts $channel "noisy columns add white input-referred noise of the given in-band power, an estimate from the"
puts $channel "noise testbench at slow and 85 C (see noise-estimate.md). Peaks are the largest sampled |x1|,"
puts $channel "|x2| and |y| in full scale. A run that diverges shows a low SQNR and large peaks."
puts $channel ""
puts $channel "| a1 | a2 | SQNR, ideal (dB) | THD, ideal (dBc) | SQNDR, white noise (dB) | SQNDR, with OTA1 flicker (dB) | peaks x1, x2, y (FS) |"
puts $channel "|---|---|---|---|---|---|---|"
foreach row $rows {
    puts $channel "| [join $row { | }] |"
}
close $channel
