package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl spectrum.tcl]

# SYNTHETIC RECORDS
# Tone at bin 81 with optional harmonics and seeded Gaussian noise, in full-scale units.
proc synthetic {amplitude noise_sigma harmonics seed} {
    set points $::spectrum::points
    set pi [expr {acos(-1.0)}]
    expr {srand($seed)}
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        set phase [expr {2.0 * $pi * 81 * $index / $points}]
        set value [expr {$amplitude * sin($phase + 0.3)}]
        foreach {order level} $harmonics {
            set value [expr {$value + $level * sin($order * $phase + 1.1)}]
        }
        if {$noise_sigma > 0} {
            set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
            set value [expr {$value + $noise_sigma * $gauss}]
        }
        lappend samples $value
    }
    return $samples
}

set seed_noise 4711
set tone 0.7

# KNOWN SNR
# About 170 independent noise bins give the estimate a spread of 0.33 dB, so 1 dB is three
# sigma and still catches a factor of 2 in noise power.
test sqndr-known {white noise of known variance gives the expected in-band SNR} -body {
    set sigma 2e-3
    set figures [spectrum::analyse [synthetic $tone $sigma {} $seed_noise]]
    set expected [expr {10.0 * log10(($tone * $tone / 2.0) / ($sigma * $sigma * 252.0 / 32768.0))}]
    expr {abs([dict get $figures sqndr_db] - $expected) < 1.0}
} -result 1

test signal-level {a 0.7 FS tone reads -3.1 dBFS} -body {
    set figures [spectrum::analyse [synthetic $tone 0 {} $seed_noise]]
    format %.1f [dict get $figures signal_dbfs]
} -result -3.1

# HARMONICS
test thd-level {a second harmonic 90 dB down reads -90 dBc} -body {
    set figures [spectrum::analyse [synthetic $tone 0 [list 2 [expr {$tone * 10 ** (-90 / 20.0)}]] $seed_noise]]
    format %.1f [dict get $figures thd_dbc]
} -result -90.0

test thd-doubled {doubling the harmonic raises THD by 6 dB} -body {
    set single [dict get [spectrum::analyse [synthetic $tone 0 [list 3 3e-5] $seed_noise]] thd_dbc]
    set double [dict get [spectrum::analyse [synthetic $tone 0 [list 3 6e-5] $seed_noise]] thd_dbc]
    format %.1f [expr {$double - $single}]
} -result 6.0

# LARGEST SPUR IN EITHER ORDER
test spur-second-larger {the larger second harmonic is the spur} -body {
    set figures [spectrum::analyse [synthetic $tone 1e-6 {2 2e-5 3 5e-6} $seed_noise]]
    dict get $figures spur_bin
} -result 162

test spur-third-larger {the larger third harmonic is the spur} -body {
    set figures [spectrum::analyse [synthetic $tone 1e-6 {2 5e-6 3 2e-5} $seed_noise]]
    dict get $figures spur_bin
} -result 243

# NOISE ESTIMATE
# The noise estimate takes the record without noise from the one with it. 252 in-band bins of
# white noise of sigma 2e-3 hold 1.54e-7, -65.1 dBFS; within 1 dB catches a factor of 2.
test noise-added {noise added to a tone with harmonics reads its in-band power} -body {
    set quiet [synthetic $tone 0 {3 3e-5} $seed_noise]
    set noisy [synthetic $tone 2e-3 {3 3e-5} $seed_noise]
    set expected [expr {10.0 * log10(2e-3 * 2e-3 * 252.0 / 32768.0 / 0.5)}]
    expr {abs([dict get [spectrum::added_noise $noisy $quiet] noise_dbfs] - $expected) < 1.0}
} -result 1

test noise-swapped {records given the wrong way round fail} -body {
    spectrum::added_noise [synthetic $tone 0 {} $seed_noise] [synthetic $tone 2e-3 {} $seed_noise]
} -returnCodes error -match glob -result {no added noise*}

# BAD RECORDS
test record-truncated {a short record fails} -body {
    spectrum::read_codes [file join [file dirname [info script]] cases codes_short.txt]
} -returnCodes error -match glob -result {truncated record*}

test record-garbled {a garbled line fails} -body {
    spectrum::read_codes [file join [file dirname [info script]] cases codes_garbled.txt]
} -returnCodes error -match glob -result {garbled record*}

test samples-truncated {a sample list one short fails} -body {
    spectrum::analyse [lrange [synthetic $tone 0 {} $seed_noise] 1 end]
} -returnCodes error -match glob -result {truncated record*}

test samples-garbled {a non-numeric sample fails} -body {
    spectrum::analyse [lreplace [synthetic $tone 0 {} $seed_noise] 100 100 abc]
} -returnCodes error -match glob -result {garbled record*}

cleanupTests
