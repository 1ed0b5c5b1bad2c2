# Datasheet plots, drawn as SVG from named runs and converted to PNG with ImageMagick.
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spectrum.tcl]

set images [file join $root doc img]
set work [file join $root build plots]
file mkdir $work $images

proc read_text {path} {
    if {![file exists $path]} { error "no $path: run its bench first" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CHART
# Axes in data units; xlog takes a decade axis. Each series is {colour {x y x y ...}}.
namespace eval chart {
    variable width 640
    variable height 400
    variable left 70
    variable right 20
    variable top 40
    variable bottom 55
}

proc chart::place {value low high size log} {
    if {$log} {
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    expr {($value - $low) / ($high - $low) * $size}
}

proc chart::draw {path title xlabel ylabel xrange yrange xticks yticks xlog series} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $xrange x0 x1
    lassign $yrange y0 y1
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set font {font-family="DejaVu Sans"}
    set out [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"]
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # grid and tick labels
    foreach tick $xticks {
        set x [format %.1f [expr {$left + [place $tick $x0 $x1 $plot_w $xlog]}]]
        lappend out "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $plot_h}]\" stroke=\"#dddddd\"/>"
        set label [expr {$xlog ? [tick_label $tick] : $tick}]
        lappend out "<text x=\"$x\" y=\"[expr {$top + $plot_h + 18}]\" $font font-size=\"12\" text-anchor=\"middle\">$label</text>"
    }
    foreach tick $yticks {
        set y [format %.1f [expr {$top + $plot_h - [place $tick $y0 $y1 $plot_h 0]}]]
        lappend out "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plot_w}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
        lappend out "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" $font font-size=\"12\" text-anchor=\"end\">$tick</text>"
    }
    lappend out "<line x1=\"$left\" y1=\"$top\" x2=\"$left\" y2=\"[expr {$top + $plot_h}]\" stroke=\"black\"/>"
    lappend out "<line x1=\"$left\" y1=\"[expr {$top + $plot_h}]\" x2=\"[expr {$left + $plot_w}]\" y2=\"[expr {$top + $plot_h}]\" stroke=\"black\"/>"

    # curves, clipped to the axes
    foreach item $series {
        lassign $item colour points
        set previous {}
        foreach {x y} $points {
            if {$x < $x0 || $x > $x1} { set previous {}; continue }
            set y [expr {min(max($y, $y0), $y1)}]
            set px [format %.1f [expr {$left + [place $x $x0 $x1 $plot_w $xlog]}]]
            set py [format %.1f [expr {$top + $plot_h - [place $y $y0 $y1 $plot_h 0]}]]
            if {[llength $previous]} {
                lassign $previous qx qy
                lappend out "<line x1=\"$qx\" y1=\"$qy\" x2=\"$px\" y2=\"$py\" stroke=\"$colour\" stroke-width=\"1.2\"/>"
            }
            set previous [list $px $py]
        }
    }

    # labels
    lappend out "<text x=\"[expr {$width / 2}]\" y=\"22\" $font font-size=\"15\" text-anchor=\"middle\">$title</text>"
    lappend out "<text x=\"[expr {$left + $plot_w / 2}]\" y=\"[expr {$height - 12}]\" $font font-size=\"13\" text-anchor=\"middle\">$xlabel</text>"
    lappend out "<text x=\"16\" y=\"[expr {$top + $plot_h / 2}]\" $font font-size=\"13\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {$top + $plot_h / 2}])\">$ylabel</text>"
    lappend out "</svg>"

    set svg [file join $::work [file rootname [file tail $path]].svg]
    set channel [open $svg w]
    puts $channel [join $out \n]
    close $channel
    exec convert $svg $path
    puts "wrote $path"
}

proc chart::tick_label {value} {
    if {$value >= 1e6} { return "[expr {$value / 1e6}] M" }
    if {$value >= 1e3} { return "[expr {$value / 1e3}] k" }
    return $value
}

# MODEL SPECTRUM AT -2 DBFS, SLOW
# From the codes that the model bench leaves at slow. Each pixel column shows the largest bin.
proc spectrum_plot {root images} {
    set run [file join $root build signoff darvox.sim.model spec model slow]
    set samples [spectrum::read_codes [file join $run sqndr_codes.txt]]
    set powers [spectrum::power_bins $samples]
    set step [expr {6.144e6 / $spectrum::points}]
    set points {}
    set column -1
    set peak -400.0
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        set frequency [expr {$bin * $step}]
        set here [expr {int(300.0 * log10($frequency))}]
        set level [expr {10.0 * log10(max([lindex $powers $bin], 1e-30) / 0.5)}]
        if {$here != $column && $column >= 0} {
            lappend points [expr {pow(10.0, $column / 300.0)}] $peak
            set peak -400.0
        }
        set column $here
        set peak [expr {max($peak, $level)}]
    }
    chart::draw [file join $images model_spectrum.png] \
        "Model output spectrum, -2 dBFS at 7.594 kHz, slow corner" "Frequency (Hz)" "Power (dBFS a bin)" \
        {100 3.072e6} {-160 0} {100 1e3 1e4 1e5 1e6} {-160 -140 -120 -100 -80 -60 -40 -20 0} 1 \
        [list [list "#1f4e9c" $points]]
}

# SQNDR AGAINST INPUT AMPLITUDE
# From the table that make sweep leaves in build/sweep.
proc sweep_plot {root images} {
    set sqndr {}
    set thd {}
    foreach line [split [string trim [read_text [file join $root build sweep amplitude.txt]]] \n] {
        lassign $line amplitude value harmonics
        lappend sqndr $amplitude $value
        lappend thd $amplitude [expr {-$harmonics}]
    }
    chart::draw [file join $images sqndr_amplitude.png] \
        "Model SQNDR (blue) and -THD (red) against input, slow corner" "Input (dBFS)" "dB" \
        {-60 0} {0 120} {-60 -50 -40 -30 -20 -10 0} {0 20 40 60 80 88 100 120} 0 \
        [list [list "#1f4e9c" $sqndr] [list "#b03030" $thd]]
}

# EXTRACTED INT1 SETTLING AT SLOW
# Reruns the deck of the settle bench at slow, as signoff wrote it, with the differential output
# written out.
proc settling_plot {root images} {
    exec signoff sim signoff/darvox.toml settle --corner slow 2>@1
    set run [file join $root build signoff darvox.sim.settle spec settle slow]
    set deck [read_text [file join $run run.sp]]
    set wave [file join $run wave.txt]
    if {![regsub {\n\.endc} $deck "\nwrdata $wave vdiff\n.endc" deck]} { error "no .endc in the settle deck" }
    set channel [open [file join $run wave.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set ::env(SPICE_USERINIT_DIR) [file join $root build signoff darvox.sim.settle spice]
    set here [pwd]
    cd $run
    exec ngspice -b wave.sp > wave.log 2>@1
    cd $here
    set points {}
    set lines [split [string trim [read_text $wave]] \n]
    lassign [lindex $lines end] - final
    set start [expr {10 * 162.76e-9}]
    foreach line $lines {
        lassign $line time value
        if {$time < $start - 20e-9} continue
        lappend points [expr {($time - $start) * 1e9}] [expr {1e3 * $value}]
    }
    chart::draw [file join $images int1_settling.png] \
        "Extracted int1 at slow: full DAC step into Ci1 (settle bench)" "Time from PH2 rise (ns)" "x1 differential (mV)" \
        {-20 200} {-700 100} {0 50 70 100 150 200} {-700 -600 -500 -400 -300 -200 -100 0 100} 0 \
        [list [list "#1f4e9c" $points]]
}

if {[catch {
    spectrum_plot $root $images
    sweep_plot $root $images
    settling_plot $root $images
} message]} {
    puts stderr "plots: $message"
    exit 1
}
