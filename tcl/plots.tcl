# Datasheet plots from named runs, drawn as ImageMagick vector graphics (MVG) and written as PNG.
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
    expr {double($value - $low) / double($high - $low) * $size}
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
    set base [expr {$top + $plot_h}]
    set out [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
    lappend out "font DejaVu-Sans" "stroke-width 1"

    # grid and tick labels
    foreach tick $xticks {
        set x [format %.1f [expr {$left + [place $tick $x0 $x1 $plot_w $xlog]}]]
        lappend out "fill none" "stroke #d0d0d0" "line $x,$top $x,$base"
        set label [expr {$xlog ? [tick_label $tick] : $tick}]
        lappend out "fill black" "stroke none" "font-size 12" "text-anchor middle" "text $x,[expr {$base + 18}] '$label'"
    }
    foreach tick $yticks {
        set y [format %.1f [expr {$base - [place $tick $y0 $y1 $plot_h 0]}]]
        lappend out "fill none" "stroke #d0d0d0" "line $left,$y [expr {$left + $plot_w}],$y"
        lappend out "fill black" "stroke none" "font-size 12" "text-anchor end" "text [expr {$left - 6}],[expr {$y + 4}] '$tick'"
    }
    lappend out "fill none" "stroke black" "line $left,$top $left,$base" "line $left,$base [expr {$left + $plot_w}],$base"

    # curves, clipped to the axes
    lappend out "stroke-width 1.2"
    foreach item $series {
        lassign $item colour points
        set line {}
        foreach {x y} $points {
            if {$x < $x0 || $x > $x1} continue
            set y [expr {min(max($y, $y0), $y1)}]
            lappend line "[format %.1f [expr {$left + [place $x $x0 $x1 $plot_w $xlog]}]],[format %.1f [expr {$base - [place $y $y0 $y1 $plot_h 0]}]]"
        }
        if {[llength $line] > 1} { lappend out "stroke $colour" "polyline [join $line { }]" }
    }

    # labels
    set middle [expr {$top + $plot_h / 2}]
    lappend out "fill black" "stroke none" "text-anchor middle"
    lappend out "font-size 15" "text [expr {$width / 2}],22 '$title'"
    lappend out "font-size 13" "text [expr {$left + $plot_w / 2}],[expr {$height - 12}] '$xlabel'"
    lappend out "push graphic-context" "translate 18,$middle" "rotate -90" "text 0,0 '$ylabel'" "pop graphic-context"

    set mvg [file join $::work [file rootname [file tail $path]].mvg]
    set channel [open $mvg w]
    puts $channel [join $out \n]
    close $channel
    exec convert mvg:$mvg $path
    puts "wrote $path"
}

proc chart::tick_label {value} {
    if {$value >= 1e6} { return "[format %g [expr {$value / 1e6}]] M" }
    if {$value >= 1e3} { return "[format %g [expr {$value / 1e3}]] k" }
    return [format %g $value]
}

# MODEL SPECTRUM AT -2 DBFS, SLOW
# From the codes of the worst comparator draw that the model bench of make sweep leaves at slow.
# Each pixel column shows the largest bin.
proc spectrum_plot {root images} {
    set run [glob -nocomplain -type d [file join $root build sweep signoff spec model slow*]]
    if {[llength $run] != 1} { error "no single model run of make sweep in build/sweep" }
    set worst ""
    foreach {line name value} [regexp -all -inline -line {^(draw\d+)_sqndr_db = (\S+)$} [read_text [file join $run command.log]]] {
        if {$worst eq "" || $value < $lowest} {
            set worst $name
            set lowest $value
        }
    }
    if {$worst eq ""} { error "the model run of make sweep printed no draw" }
    set samples [spectrum::read_codes [file join $run ${worst}_sqndr.txt]]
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
        [list [list "blue" $points]]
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
        [list [list "blue" $sqndr] [list "red" $thd]]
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
        {-20 200} {-700 500} {0 50 70 100 150 200} {-700 -600 -400 -200 0 200 400} 0 \
        [list [list "blue" $points]]
}

if {[catch {
    spectrum_plot $root $images
    sweep_plot $root $images
    settling_plot $root $images
} message]} {
    puts stderr "plots: $message"
    exit 1
}
