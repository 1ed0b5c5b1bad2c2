# Loop model at the bench's corner: block runs, then SQNDR at -2 dBFS and THD at -3 dBFS.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl area.tcl]

# The row's conditions: a DAC unit sigma of 0.5% and dither of 0.05 of a quantiser step.
set unit_sigma 0.005
set dither_steps 0.05

proc record {parameters name arguments} {
    set path [file join $::env(SIGNOFF_DIR) $name.txt]
    set figures [blocks::run_model $parameters [list +record=$path {*}$arguments]]
    dict merge $figures [spectrum::analyse [spectrum::read_codes $path]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {[catch {
    # NOISE SOURCE
    # The rows take the noise bench. The condition noise_budget=1 takes the noise budget instead,
    # for the choice of weights, and the output says so.
    set budget 0
    if {[info exists env(SIGNOFF_NOISE_BUDGET)]} { set budget $env(SIGNOFF_NOISE_BUDGET) }
    if {![string is double -strict $budget] || ($budget != 0 && $budget != 1)} {
        error "noise_budget is '$budget', not 0 or 1"
    }
    set budget [expr {$budget == 1}]
    if {$budget} {
        set noise [blocks::noise_budget]
    } else {
        set noise [blocks::noise_power]
    }

    # PARAMETERS FROM THE BLOCKS
    set parameters [blocks::loop_parameters]
    set parameters [dict merge $parameters [blocks::noise_parameters $noise]]
    dict set parameters ota1_offset $blocks::ota1_offset_fs
    dict set parameters offset_sigma $blocks::offset_sigma_fs
    dict set parameters unit_sigma $unit_sigma
    dict set parameters dither_steps $dither_steps
    set channel [open [file join $env(SIGNOFF_DIR) model_parameters.txt] w]
    dict for {key value} $parameters { puts $channel "$key $value" }
    close $channel

    # COMPARATOR OFFSET DRAWS
    # Every draw records SQNDR at -2 dBFS and THD at -3 dBFS, and the worst of each is the figure.
    set results {}
    foreach name [dict keys $blocks::draws] {
        set seeds [blocks::draw_arguments $name]
        dict set results $name sqndr [record $parameters ${name}_sqndr [list +amplitude_dbfs=-2 {*}$seeds]]
        dict set results $name thd [record $parameters ${name}_thd [list +amplitude_dbfs=-3 {*}$seeds]]
    }
    set worst_sqndr [blocks::worst_draw $results sqndr sqndr_db low]
    set worst_thd [blocks::worst_draw $results thd thd_dbc high]
    set sqndr [dict get $results $worst_sqndr sqndr]
    set thd [dict get $results $worst_thd thd]

    # The worst draw without noise gives the quantisation floor and the noise estimate.
    set seeds [blocks::draw_arguments $worst_sqndr]
    set quiet_parameters [dict replace $parameters noise_rms 0 flicker_k 0]
    set quiet [record $quiet_parameters quiet_sqndr [list +amplitude_dbfs=-2 {*}$seeds]]
    # A loop in overload scatters its in-band power from run to run by more than the noise adds,
    # and then the estimate is reported as not measurable rather than stopping the rows' figures.
    set noisy_codes [spectrum::read_codes [file join $env(SIGNOFF_DIR) ${worst_sqndr}_sqndr.txt]]
    set quiet_codes [spectrum::read_codes [file join $env(SIGNOFF_DIR) quiet_sqndr.txt]]
    if {$noisy_codes eq $quiet_codes} {
        error "the records with and without noise hold the same codes, so the model added no noise"
    }
    if {[catch {spectrum::added_noise $noisy_codes $quiet_codes} added]} {
        set added_error $added
        set added {}
    }

    # AREA
    # int1 is drawn; every other block is its device area times the ratio that int1 shows
    # between its drawn area and its schematic's device area.
    set drawn [area::drawn [file join $root build layout int1.gds]]
    set factor [expr {$drawn / [area::device_area [list [file join $root cir int1.spice] [file join $root cir ota1.spice]] int1]}]
    set areas [dict create int1_drawn $drawn logic_routed [area::logic_die]]
    foreach cell {int2 quantizer bias phases logic_supply} {
        dict set areas ${cell}_estimated [expr {$factor * [area::device_area $env(SIGNOFF_NETLIST) $cell]}]
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# FIGURES
if {$budget} {
    puts "# noise: the noise budget, not the noise bench"
} else {
    puts "# noise: the noise bench at 85 C"
}
puts "# OTA1 offset: 6 mV (0.01 FS), the limit of the offset row, not a block run"
puts "# Comparator offsets: the nominal devices of the quant_offset bench at this corner plus seeded"
puts "# draws at 10 mV at 3 sigma (0.0222 FS of y), the budget that the comparator offset rows hold"
puts "# the circuit to."
dict for {name runs} $results {
    lassign [dict get $blocks::draws $name] comparators units
    puts "# $name: comparator seed $comparators, DAC unit seed $units"
    figure ${name}_sqndr_db [dict get $runs sqndr sqndr_db]
    figure ${name}_thd_dbc [dict get $runs thd thd_dbc]
    foreach index {0 1 2} {
        figure ${name}_comparator_offset${index}_fs [dict get $runs sqndr comparator_offset${index}_fs]
    }
}
puts "# worst SQNDR: $worst_sqndr, worst THD: $worst_thd"
figure sqndr_db [dict get $sqndr sqndr_db]
figure signal_dbfs [dict get $sqndr signal_dbfs]
figure sqnr_noiseless_db [dict get $quiet sqndr_db]
figure thd_dbc [dict get $thd thd_dbc]
figure thd_spur_dbc [dict get $thd spur_dbc]
figure x1_peak_fs [dict get $sqndr x1_peak_fs]
figure x2_peak_fs [dict get $sqndr x2_peak_fs]
figure y_peak_fs [dict get $sqndr y_peak_fs]
figure x1_peak_3dbfs_fs [dict get $thd x1_peak_fs]
figure x2_peak_3dbfs_fs [dict get $thd x2_peak_fs]
figure y_peak_3dbfs_fs [dict get $thd y_peak_fs]
puts "# estimate: in-band noise of the worst draw with noise against the same run without it"
if {[dict size $added] > 0} {
    figure noise_estimate_dbfs [dict get $added noise_dbfs]
} else {
    puts "# noise_estimate_dbfs not measurable: $added_error"
}
puts "# estimate: input-referred in-band noise, white and chopped flicker, of the noise source above"
set inband [expr {[dict get $noise white_v2] + [dict get $noise chopped_flicker_v2]}]
figure noise_source_estimate_dbfs [expr {10.0 * log10($inband / $blocks::full_scale_v2 / 0.5)}]
figure noise_white_v2 [dict get $noise white_v2]
figure noise_flicker_k_v2 [dict get $noise flicker_k_v2]
figure noise_chopped_flicker_v2 [dict get $noise chopped_flicker_v2]
foreach key {a1 a2 k1 k2 settle1 offset0 offset1 offset2 ota1_offset} {
    figure model_$key [dict get $parameters $key]
}
foreach index {0 1 2} swing {0 50 100} {
    figure model_ota1_gain${swing}_db [expr {20.0 * log10([dict get $parameters gain1_$index])}]
    figure model_ota2_gain${swing}_db [expr {20.0 * log10([dict get $parameters gain2_$index])}]
}
figure model_cs_pf [expr {1e12 * [dict get $parameters cs]}]
figure model_ronp0_ohm [dict get $parameters ronp0]
figure model_ronn0_ohm [dict get $parameters ronn0]
puts "# area: int1 drawn, the logic routed by the flow, the other blocks estimated"
set total 0.0
dict for {name value} $areas {
    figure area_${name}_um2 $value
    set total [expr {$total + $value}]
}
figure area_total_um2 $total
