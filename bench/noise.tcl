# OTA1 noise at 85 C: the figures of bench/noise.sp, and its sampled thermal noise split by contributor.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]

# CONTRIBUTORS
# Device paths of the PH2 network in bench/noise.sp. The input chopper is part of the OTA
# subcircuit but is counted apart, because its resistance adds to the pair's noise resistance.
proc contributor {path} {
    if {[regexp {^xota\.xcore\.xma[0-9]} $path]} { return chopper }
    if {[regexp {^xota\.} $path]} { return ota1 }
    if {[regexp {^x(tp|tn|rp|rn)$} $path]} { return switches }
    return rest
}

if {[catch {
    set figures [blocks::simulate noise bench/noise.sp {
        gain thermal_band_v2 ktc_band_v2 flicker_unchopped_band_v2 flicker_unchopped_from_187hz_v2
        flicker_k_v2 chopped_flicker_band_v2 white_band_v2 total_band_v2 inband_dbfs
    } [list ".temp 85"]]
    set log [blocks::read_text [file join $env(SIGNOFF_DIR) noise run.log]]
    if {![regexp {contributions_start\n(.*)\ncontributions_end} $log -> block]} {
        error "the noise run printed no contributions"
    }

    # Integrated output noise of every noise source, in V rms at the state node. ngspice also
    # prints a total for each OSDI device that does not add up, so a name that is the stem of
    # other names is left out and only its sources are summed.
    set sources {}
    foreach line [split $block \n] {
        if {[regexp {^onoise_total_(.+?) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "unreadable contribution: $line" }
            dict set sources $name $value
        } elseif {[regexp {^onoise_total = (\S+)} $line -> value]} {
            set total $value
        }
    }
    if {![info exists total] || [dict size $sources] == 0} { error "no contributions in the noise run" }
    set names [lsort [dict keys $sources]]
    set shares [dict create ota1 0.0 switches 0.0 chopper 0.0 rest 0.0]
    foreach name $names {
        set next [lindex $names [expr {[lsearch -exact -sorted $names $name] + 1}]]
        if {[string first ${name}_ $next] == 0} continue
        # OSDI sources are named n.PATH.MODEL_SOURCE, the deck's own resistors NAME_SOURCE
        if {![regexp {^[a-z]\.(.+)\.[^.]+$} $name -> path]} { set path $name }
        set group [contributor $path]
        dict set shares $group [expr {[dict get $shares $group] + pow([dict get $sources $name], 2)}]
    }

    # The groups must add up to the total that ngspice integrates.
    set sum 0.0
    dict for {group power} $shares { set sum [expr {$sum + $power}] }
    if {abs($sum / ($total * $total) - 1.0) > 0.01} {
        error "the contributions add up to [format %.4g $sum] V^2, the total is [format %.4g [expr {$total * $total}]] V^2"
    }
} message]} {
    puts stderr "noise bench: $message"
    exit 1
}

# FIGURES
puts "# estimate: .noise of the PH2 network folded into the band, kT/C from the sampling capacitors"
foreach key {thermal_band_v2 ktc_band_v2 white_band_v2 total_band_v2 inband_dbfs} {
    puts "$key = [dict get $figures $key]"
}
puts "# estimate: the chopped flicker noise is the unchopped 1/f density at fs/2 over the band"
foreach key {chopped_flicker_band_v2 flicker_k_v2 flicker_unchopped_band_v2 flicker_unchopped_from_187hz_v2} {
    puts "$key = [dict get $figures $key]"
}
puts "# estimate: the thermal figure split by contributor, in V^2 in band and as shares of it"
set thermal [dict get $figures thermal_band_v2]
dict for {group power} $shares {
    set band [expr {$thermal * $power / $sum}]
    puts [format "%s_thermal_v2 = %.4g" $group $band]
    puts [format "%s_thermal_pct = %.1f" $group [expr {100.0 * $power / $sum}]]
}
puts [format "ota1_budget_v2 = %.4g" [expr {$thermal * ([dict get $shares ota1] + [dict get $shares switches] + [dict get $shares chopper]) / $sum}]]
