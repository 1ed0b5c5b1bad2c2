# SQNDR and THD of a modulator record with a coherent test tone.
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    variable points 65536
    variable tone_bin 81
    variable band_bin 256     ;# 24 kHz at 6.144 MHz over 65536 points
    variable dc_bins 2        ;# bins 0 and 1 hold DC and its window leakage
}

# RECORD
# A record is one DOUT code (0 to 3) a line. The code maps to the DAC level (2 code - 3)/3 of full scale.
proc spectrum::read_codes {path} {
    variable points
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set word [string trim $line]
        if {![regexp {^[0-3]$} $word]} {
            error "garbled record: line $number of $path is '$line', not a code from 0 to 3"
        }
        lappend samples [expr {(2.0 * $word - 3.0) / 3.0}]
    }
    if {[llength $samples] != $points} {
        error "truncated record: $path has [llength $samples] codes, $points are needed"
    }
    return $samples
}

# POWER SPECTRUM
# Periodic Hann window, scaled so that the bins of a tone's main lobe add up to its power
# and noise bins add up to the noise power in their band.
proc spectrum::power_bins {samples} {
    variable points
    if {[llength $samples] != $points} {
        error "truncated record: [llength $samples] samples, $points are needed"
    }
    set pi [expr {acos(-1.0)}]
    set windowed {}
    set weight 0.0
    set index 0
    foreach value $samples {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "garbled record: sample $index is '$value'"
        }
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $points)}]
        lappend windowed [expr {$w * $value}]
        set weight [expr {$weight + $w * $w}]
        incr index
    }
    set scale [expr {2.0 / ($points * $weight)}]
    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$points / 2}]] {
        lassign $bin real imaginary
        lappend powers [expr {$scale * ($real * $real + $imaginary * $imaginary)}]
    }
    return $powers
}

proc spectrum::lobe {powers centre} {
    expr {[lindex $powers [expr {$centre - 1}]] + [lindex $powers $centre] + [lindex $powers [expr {$centre + 1}]]}
}

# FIGURES
# Returns a dict: signal power and level, in-band noise plus distortion, SQNDR, THD from the
# harmonics that fall in band, and the largest in-band spur outside the tone.
proc spectrum::analyse {samples} {
    variable tone_bin
    variable band_bin
    variable dc_bins
    set powers [power_bins $samples]

    set signal [lobe $powers $tone_bin]
    if {$signal <= 0.0} { error "no tone at bin $tone_bin" }

    set rest 0.0
    set spur_power 0.0
    set spur_bin -1
    for {set bin $dc_bins} {$bin <= $band_bin} {incr bin} {
        if {abs($bin - $tone_bin) <= 1} continue
        set value [lindex $powers $bin]
        set rest [expr {$rest + $value}]
        if {$value > $spur_power} {
            set spur_power $value
            set spur_bin $bin
        }
    }

    set harmonics 0.0
    for {set order 2} {$order * $tone_bin + 1 <= $band_bin} {incr order} {
        set harmonics [expr {$harmonics + [lobe $powers [expr {$order * $tone_bin}]]}]
    }

    set floor 1e-300
    dict create \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        sqndr_db [expr {10.0 * log10($signal / max($rest, $floor))}] \
        thd_dbc [expr {10.0 * log10(max($harmonics, $floor) / $signal)}] \
        spur_dbc [expr {10.0 * log10(max($spur_power, $floor) / $signal)}] \
        spur_bin $spur_bin \
        inband_power [expr {$rest}]
}

# NOISE ESTIMATE
# The in-band power that a run with noise adds to the same run without it. Both runs must share
# the tone and the quantisation noise, so the difference is the added noise alone.
proc spectrum::added_noise {noisy quiet} {
    set with [dict get [analyse $noisy] inband_power]
    set without [dict get [analyse $quiet] inband_power]
    set added [expr {$with - $without}]
    if {$added <= 0.0} {
        error "no added noise: the record with noise holds [format %.3g $with] in band, the one without [format %.3g $without]"
    }
    dict create noise_power $added noise_dbfs [expr {10.0 * log10($added / 0.5)}]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh spectrum.tcl RECORD"
        exit 2
    }
    if {[catch {spectrum::analyse [spectrum::read_codes [lindex $argv 0]]} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach name {signal_dbfs sqndr_db thd_dbc spur_dbc spur_bin} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
