# Loop model at the bench's corner: block runs, then SQNDR at -2 dBFS and THD at -3 dBFS.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl area.tcl]

# The row's conditions: a DAC unit sigma of 0.5% and dither of 0.05 of a quantiser step.
set unit_sigma 0.005
set dither_steps 0.05
set osr 128
set full_scale_v2 0.36   ;# (0.6 V differential)^2

proc record {parameters name arguments} {
    set path [file join $::env(SIGNOFF_DIR) $name.txt]
    set figures [blocks::run_model $parameters [list +record=$path {*}$arguments]]
    list $figures [spectrum::read_codes $path]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {[catch {
    # PARAMETERS FROM THE BLOCKS
    set parameters [blocks::loop_parameters]
    set noise_v2 [blocks::noise_power]
    dict set parameters noise_rms [expr {sqrt($noise_v2 * $osr / $full_scale_v2)}]
    dict set parameters unit_sigma $unit_sigma
    dict set parameters dither_steps $dither_steps
    set channel [open [file join $env(SIGNOFF_DIR) model_parameters.txt] w]
    dict for {key value} $parameters { puts $channel "$key $value" }
    close $channel

    # SQNDR AT -2 DBFS
    lassign [record $parameters sqndr_codes {+amplitude_dbfs=-2}] peaks codes
    set sqndr [spectrum::analyse $codes]

    # The same run without noise gives the quantisation floor and the noise estimate.
    set quiet_parameters [dict replace $parameters noise_rms 0]
    lassign [record $quiet_parameters quiet_codes {+amplitude_dbfs=-2}] - quiet_codes
    set quiet [spectrum::analyse $quiet_codes]
    set noise [spectrum::added_noise $codes $quiet_codes]

    # THD AT -3 DBFS
    lassign [record $parameters thd_codes {+amplitude_dbfs=-3}] thd_peaks thd_codes
    set thd [spectrum::analyse $thd_codes]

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
figure sqndr_db [dict get $sqndr sqndr_db]
figure signal_dbfs [dict get $sqndr signal_dbfs]
figure sqnr_noiseless_db [dict get $quiet sqndr_db]
figure thd_dbc [dict get $thd thd_dbc]
figure thd_spur_dbc [dict get $thd spur_dbc]
figure x1_peak_fs [dict get $peaks x1_peak_fs]
figure x2_peak_fs [dict get $peaks x2_peak_fs]
figure y_peak_fs [dict get $peaks y_peak_fs]
figure x1_peak_3dbfs_fs [dict get $thd_peaks x1_peak_fs]
figure x2_peak_3dbfs_fs [dict get $thd_peaks x2_peak_fs]
figure y_peak_3dbfs_fs [dict get $thd_peaks y_peak_fs]
puts "# estimate: in-band noise of the model run with noise against the same run without it"
figure noise_estimate_dbfs [dict get $noise noise_dbfs]
puts "# estimate: input-referred in-band noise from the noise bench at 85 C and kT/C"
figure noise_bench_estimate_dbfs [expr {10.0 * log10($noise_v2 / $full_scale_v2 / 0.5)}]
foreach key {a1 a2 k1 k2 settle1 offset0 offset1 offset2} {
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
