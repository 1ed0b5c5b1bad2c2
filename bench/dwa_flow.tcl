# Takes the logic through the kit's stock OpenROAD flow and reports slack and routing faults.
set root [file normalize [file dirname [info script]]/..]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
file mkdir $work
cd $work

set env(DARVOX_ROOT) $root
set env(TMPDIR) /tmp
set cores [exec nproc]
set flow [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

# FLOW
if {[catch {exec {*}$flow >& [file join $work flow.log]} message]} {
    puts stderr "flow failed, see [file join $work flow.log]: $message"
    exit 1
}
set results [file join $work results ihp-sg13g2 darvox_logic base]
set reports [file join $work reports ihp-sg13g2 darvox_logic base]
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    puts stderr "flow left no $odb"
    exit 1
}

# ROUTING FAULTS
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    puts stderr "flow left no $drc_report"
    exit 1
}
set channel [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# SLACK AT EACH LIBRARY CORNER
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set env(PLATFORM_DIR) $platform
set env(FLOW_ODB) $odb
set env(FLOW_SDC) [file join $root flow darvox_logic.sdc]
set env(FLOW_SPEF) [file join $results 6_final.spef]
foreach {corner library} [list slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set env(FLOW_LIB) [file join $platform lib $library]
    if {[catch {exec openroad -exit -no_init [file join $root flow report.tcl] 2>@1} log]} {
        puts stderr "timing report failed at $corner: $log"
        exit 1
    }
    if {![regexp -line {^setup_slack = (\S+)$} $log -> setup] || ![regexp -line {^hold_slack = (\S+)$} $log -> hold]} {
        puts stderr "timing report at $corner printed no slack: $log"
        exit 1
    }
    if {![regexp -line {^therm_to_sel = (\S+)$} $log -> path]} {
        puts stderr "timing report at $corner printed no therm to sel delay: $log"
        exit 1
    }
    if {![regexp -line {^clk_to_chop = (\S+)$} $log -> chop]} {
        puts stderr "timing report at $corner printed no clock to chop delay: $log"
        exit 1
    }
    puts "setup_${corner}_ns = $setup"
    puts "hold_${corner}_ns = $hold"
    puts "slack_${corner}_ns = [expr {min($setup, $hold)}]"
    puts "therm_to_sel_${corner}_ns = $path"
    puts "clk_to_chop_${corner}_ns = $chop"
}
puts "drc_violations = $violations"
