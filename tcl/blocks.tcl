# Block simulations behind the loop model, and the model parameters derived from them.
package require Tcl 8.6

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell_files {
        cir/bias.spice cir/phases.spice cir/logic_supply.spice cir/ota1.spice cir/int1.spice
        cir/ota2.spice cir/int2.spice cir/quantizer.spice
    }
    variable model_binary [file join $root build model obj model_record]
    variable osr 128
    variable full_scale_v2 0.36          ;# (0.6 V differential)^2
    variable noise_names {
        thermal_band_v2 ktc_band_v2 flicker_k_v2 flicker_unchopped_band_v2 chopped_flicker_band_v2
    }
    variable ota1_offset_fs 0.01         ;# 6 mV, the offset row's limit
    variable offset_sigma_fs [expr {10.0 / 3.0 / 150.0}]
    # comparator offset draws: comparator seed, DAC unit seed
    variable draws {
        draw1 {5EEDC0FF00000001 5EED0DAC00000001}
        draw2 {5EEDC0FF00000002 5EED0DAC00000002}
        draw3 {5EEDC0FF00000003 5EED0DAC00000003}
        draw4 {5EEDC0FF00000004 5EED0DAC00000004}
        draw5 {5EEDC0FF00000005 5EED0DAC00000005}
    }
}

proc blocks::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc blocks::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc blocks::need_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $env($name)
}

# DECKS
# A bench deck runs as signoff runs a plain deck: the corner's header and the cells' netlist take
# the place of the deck's own includes of cell files, and the header's parameters are stated
# again at the end, where they win over the deck's defaults.
proc blocks::compose {deck target extra} {
    variable root
    variable cell_files
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set lines [split [read_text [file join $root $deck]] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file] && $file in $cell_files} continue
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend out $line
    }
    foreach line [split [read_text $header] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} { lappend out $line }
    }
    lappend out {*}$extra .end
    write_text $target "[join $out \n]\n"
}

# Runs one deck in its own folder and returns the figures that it printed. Any figure in needs
# that is missing or not a number fails the run.
proc blocks::simulate {name deck needs {extra {}}} {
    set work [file join [need_env SIGNOFF_DIR] $name]
    file mkdir $work
    compose $deck [file join $work run.sp] $extra
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [read_text [file join $work run.log]]
    if {$failed} {
        error "$name: ngspice failed ($message), see [file join $work run.log]"
    }
    figures_of $log $needs "$name ([file join $work run.log])"
}

# A finite number. Tcl takes nan and inf as doubles, and ngspice prints them for a failed figure.
proc blocks::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

# The figures that a log prints as "name = number". Any figure in needs that is missing or not
# a finite number fails.
proc blocks::figures_of {log needs origin} {
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        dict set figures $key $value
    }
    foreach key $needs {
        if {![dict exists $figures $key] || ![is_number [dict get $figures $key]]} {
            error "$origin: no figure $key"
        }
    }
    return $figures
}

# CAPACITORS OF THE NETLIST
# cap_cmim is 1.5 fF/um2 with 0.04 fF/um of edge in the kit's model (the area term follows the
# cap corner, the ratios hardly move). Returns {subckt name plus minus farad} for every unit.
proc blocks::capacitors {} {
    set units {}
    set cell ""
    foreach line [split [read_text [need_env SIGNOFF_NETLIST]] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set cell $name; continue }
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> name plus minus rest]} continue
        if {![regexp -nocase {\mw=([0-9.eE+-]+)u} $rest -> width] || ![regexp -nocase {\ml=([0-9.eE+-]+)u} $rest -> length]} {
            error "capacitor $name of $cell has no w and l in um: $line"
        }
        lappend units [list $cell $name $plus $minus [expr {1.5e-15 * $width * $length + 4e-17 * 2 * ($width + $length)}]]
    }
    return $units
}

proc blocks::capacitance {units cell test} {
    set total 0.0
    foreach unit $units {
        lassign $unit owner name plus minus farad
        if {[string equal -nocase $owner $cell] && [apply [list {name plus minus} $test] $name $plus $minus]} {
            set total [expr {$total + $farad}]
        }
    }
    if {$total <= 0.0} { error "no capacitor of $cell matches $test" }
    return $total
}

# Summing weights, the int2 ratio and int1's sampling capacitance a side.
proc blocks::netlist_parameters {} {
    set units [capacitors]
    set on_u [capacitance $units quantizer {expr {[string equal -nocase $name XCUP]}}]
    set on_x1 [capacitance $units quantizer {expr {[string equal -nocase $name XCFP]}}]
    set on_x2 [capacitance $units quantizer {expr {[string equal -nocase $name XCSP]}}]
    set sampling2 [capacitance $units int2 {expr {[string equal -nocase $name XCSP]}}]
    set feedback2 [capacitance $units int2 {expr {[string equal -nocase $name XCIP]}}]
    set sampling1 [capacitance $units int1 {expr {[string equal -nocase $plus TP]}}]
    dict create a1 [expr {$on_x1 / $on_u}] a2 [expr {$on_x2 / $on_u}] \
        k2 [expr {$sampling2 / $feedback2}] cs $sampling1
}

# BLOCK PARAMETERS
proc blocks::db_gain {figures} {
    set gains {}
    foreach key {gain0_db gain300_db gain600_db} {
        lappend gains [expr {pow(10.0, [dict get $figures $key] / 20.0)}]
    }
    return $gains
}

# Quartic through the sampler's five levels, returned as {r0 r1 r2 r3 r4}.
proc blocks::ron_fit {levels values} {
    set n [llength $levels]
    set rows {}
    foreach level $levels value $values {
        set row {}
        for {set power 0} {$power < $n} {incr power} { lappend row [expr {pow($level, $power)}] }
        lappend row $value
        lappend rows $row
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row $column} {$row < $n} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} { set pivot $row }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set lead [lindex $rows $column $column]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / $lead}]
            for {set k $column} {$k <= $n} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $n} {incr row} {
        lappend coefficients [expr {[lindex $rows $row $n] / [lindex $rows $row $row]}]
    }
    return $coefficients
}

# Runs the blocks that the model takes its loop parameters from, at the bench's corner, and
# returns the parameters as a dict of model plusargs. A run with DC inputs only can leave out
# the sampler, whose tracking error follows the input's slope.
proc blocks::loop_parameters {{sampler yes}} {
    set parameters [netlist_parameters]

    set ota1 [simulate ota1 bench/ota1.sp {gain0_db gain300_db gain600_db}]
    set gain1 [db_gain $ota1]
    set ota2 [simulate ota2 bench/ota2.sp {gain0_db gain300_db gain600_db}]
    set gain2 [db_gain $ota2]
    foreach index {0 1 2} {
        dict set parameters gain1_$index [lindex $gain1 $index]
        dict set parameters gain2_$index [lindex $gain2 $index]
    }

    # integrator gain and the error left at the end of PH2
    # The DAC step of the settling bench ends at 0.6 V differential (1 FS) through OTA1's finite
    # gain at about half that swing, which is taken out to leave the capacitor ratio.
    set settle [simulate settle bench/settle.sp {step_mv end_error_ppm}]
    set gain [expr {abs([dict get $settle step_mv]) / 600.0}]
    set half_swing [lindex $gain1 1]
    dict set parameters k1 [expr {$gain * (1.0 + (1.0 + $gain) / $half_swing)}]
    dict set parameters settle1 [expr {[dict get $settle end_error_ppm] * 1e-6}]

    if {$sampler} {
        set names {n85 n50 0 p50 p85}
        set levels {}
        foreach side {ron ronn} { foreach name $names { lappend levels ${side}_${name}_ohm } }
        set figures [simulate sampler bench/sampler.sp $levels]
        foreach side {ron ronn} prefix {ronp ronn} {
            set values {}
            foreach name $names { lappend values [dict get $figures ${side}_${name}_ohm] }
            foreach index {0 1 2 3 4} coefficient [ron_fit {-0.85 -0.5 0.0 0.5 0.85} $values] {
                dict set parameters $prefix$index $coefficient
            }
        }
    }

    # DAC level under the ladder's load
    # The settle bench's references carry no DC load, but in the macro the quantiser's ladder
    # draws about 10 uA through both 50 ohm reference resistances, so the DAC span is about
    # 1 mV short of the input's full scale while the input is not.
    set work [file join [need_env SIGNOFF_DIR] reference]
    file mkdir $work
    write_text [file join $work deck.sp] [reference_deck]
    set reference [simulate reference [file join $work deck.sp] {dac_level}]
    dict set parameters dac_level [dict get $reference dac_level]

    set quantizer [simulate quant_offset bench/quant_offset.sp {trip0_fs trip1_fs trip2_fs}]
    foreach index {0 1 2} ideal {-0.666666667 0.0 0.666666667} {
        dict set parameters offset$index [expr {[dict get $quantizer trip${index}_fs] - $ideal}]
    }
    return $parameters
}

# The quantiser between the macro's references, each through 50 ohm as the macro stimulus
# drives them, held in PH2 with x1 and x2 at VCM. Prints the reference span at the quantiser
# over the sources' span.
proc blocks::reference_deck {} {
    return {Quantizer load on the references
.include cir/quantizer.spice

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFPS REFPS 0 {vrefp}
RREFP REFPS VREFP 50
VREFNS REFNS 0 {vrefn}
RREFN REFNS VREFN 50
VCMS VCMS 0 {vcm}
RVCM VCMS VCM 50
VPD PD 0 0

* PHASES HELD IN PH2
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0
VSTRB STRB 0 0

* INPUTS AT VCM
RINP VCMS INP 200
RINN VCMS INN 200
RX1P VCMS X1P 300
RX1N VCMS X1N 300
RX2P VCMS X2P 300
RX2N VCMS X2N 300

XQ VDD 0 PD VREFP VREFN VCM INP INN X1P X1N X2P X2N P1 P1B P2 P2B STRB Q0 Q1 Q2 quantizer

.save v(VREFP) v(VREFN) v(REFPS) v(REFNS)

.control
set num_threads=1
tran 10n 3u
let span = v(VREFP)-v(VREFN)
let source_span = v(REFPS)-v(REFNS)
meas tran loaded avg span from=2u to=3u
meas tran unloaded avg source_span from=2u to=3u
let dac_level = loaded/unloaded
echo "dac_level = $&dac_level"
.endc

.end
}
}

# NOISE
# In-band input-referred noise at 85 C from the noise bench, differential: white_v2 is the
# sampled thermal noise of OTA1 with its PH2 switches and CH1, plus kT/C, in V^2, and
# flicker_k_v2 is OTA1's unchopped flicker density times frequency (K in K / f), in V^2, which
# the model chops itself. The bench's chopped figure is only an estimate, kept for comparison.
proc blocks::noise_power {} {
    variable noise_names
    set noise [simulate noise bench/noise.sp $noise_names [list ".temp 85"]]
    dict create \
        white_v2 [expr {[dict get $noise thermal_band_v2] + [dict get $noise ktc_band_v2]}] \
        flicker_k_v2 [dict get $noise flicker_k_v2] \
        chopped_flicker_v2 [dict get $noise chopped_flicker_band_v2]
}

# The noise budget at 85 C: OTA1 with its PH2 switches and CH1 4.0e-11, kT/C 3.4e-11 and the
# rest 0.5e-11 V^2 white, and the flicker K of the unchopped OTA1 (2.81e-10 V^2 from 20 Hz to
# 24 kHz). The chopped estimate is K / (fs / 2) over the band, as the noise bench takes it.
proc blocks::noise_budget {} {
    set k [expr {2.81e-10 / log(24e3 / 20.0)}]
    dict create white_v2 7.9e-11 flicker_k_v2 $k chopped_flicker_v2 [expr {$k / 3.072e6 * 24e3}]
}

# Model parameters of a noise dict: the white noise a sample over the whole Nyquist band, and
# K, both in full scale (0.6 V differential).
proc blocks::noise_parameters {noise} {
    variable osr
    variable full_scale_v2
    dict create \
        noise_rms [expr {sqrt([dict get $noise white_v2] * $osr / $full_scale_v2)}] \
        flicker_k [expr {[dict get $noise flicker_k_v2] / $full_scale_v2}]
}

# COMPARATOR OFFSET DRAWS
# The budget of 10 mV at 3 sigma at the summing node, where 1 FS of y is 150 mV. Each draw has
# its own comparator and DAC unit seeds, which the model takes as plusargs.
proc blocks::draw_arguments {name} {
    variable draws
    if {![dict exists $draws $name]} { error "no comparator draw $name" }
    lassign [dict get $draws $name] comparators units
    list +seed_comparators=$comparators +seed_units=$units
}

# The draw whose figure is worst, the lowest (low) or the highest (high). results holds, for
# each draw, a dict of runs, each a dict of figures.
proc blocks::worst_draw {results run figure sense} {
    if {$sense ni {low high}} { error "worst_draw: sense is $sense, not low or high" }
    set pick ""
    dict for {name runs} $results {
        set value [dict get $runs $run $figure]
        if {![is_number $value]} { error "$name: $figure is '$value'" }
        if {$pick eq "" || ($sense eq "low" && $value < $worst) || ($sense eq "high" && $value > $worst)} {
            set pick $name
            set worst $value
        }
    }
    if {$pick eq ""} { error "no draws to pick from" }
    return $pick
}

# MODEL RUNS
proc blocks::plusargs {parameters} {
    set arguments {}
    dict for {key value} $parameters { lappend arguments +$key=$value }
    return $arguments
}

proc blocks::run_model {parameters arguments {log_name ""}} {
    variable model_binary
    if {![file executable $model_binary]} { error "no model binary at $model_binary: run make model" }
    set log [exec $model_binary {*}[plusargs $parameters] {*}$arguments]
    if {$log_name ne ""} { upvar 1 $log_name text; set text $log }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        dict set figures $key $value
    }
    foreach key {x1_peak_fs x2_peak_fs y_peak_fs} {
        if {![dict exists $figures $key] || ![is_number [dict get $figures $key]]} {
            error "model printed no $key"
        }
    }
    return $figures
}

# STATE TRACES
# The lines "state CLOCK CODE X1 X2 Y CHOP" that the loop deck and the model print, as a dict by
# clock of {code x1 x2 y chop}. Any other word on such a line fails.
proc blocks::states_of {log origin} {
    set states {}
    foreach line [split $log \n] {
        if {![string match "state *" $line]} continue
        set fields [lrange [split [string trim $line]] 1 end]
        if {[llength $fields] != 6} { error "$origin: state line '$line'" }
        foreach field $fields {
            if {![is_number $field]} { error "$origin: state line '$line'" }
        }
        lassign $fields clock code x1 x2 y chop
        dict set states [expr {int($clock)}] [dict create code [expr {round($code)}] x1 $x1 x2 $x2 y $y chop [expr {round($chop)}]]
    }
    return $states
}
