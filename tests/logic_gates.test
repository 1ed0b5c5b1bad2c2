# The logic as XSPICE gates (cir/darvox_logic_gates.spice, which the whole-macro decks simulate)
# against rtl/darvox_logic.sv in Icarus, clock by clock, on one seeded random stimulus.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic_gates]
file mkdir $work

# STIMULUS
# pd is high for the first three clocks; from then on each clock takes a random thermometer code
# in the second half of the period. Its three bits change 0.3 ns apart in ngspice, the case in
# which the co-simulation lost an output.
set seed_gates_stimulus 2026
expr {srand($seed_gates_stimulus)}
set clocks 120
set codes {}
for {set k 0} {$k < $clocks} {incr k} { lappend codes [lindex {0 1 3 7} [expr {int(rand() * 4)}]] }
set period 100
proc pd_at {k} { expr {$k < 3} }

# RTL IN ICARUS
# Outputs are printed 5 ns before each rising clock edge. pd rises at 10 ns, so the
# asynchronous reset sees an edge as it does when the supply ramps with PD high.
proc rtl_outputs {} {
    global root work codes clocks period
    set lines {}
    lappend lines "`timescale 1ns / 1ps" "module gates_tb;" \
        "  logic clk = 0, pd = 0; logic \[2:0\] therm = 0; logic \[2:0\] sel; logic chop, rsti, ready;" \
        "  logic \[1:0\] dout;" "  darvox_logic dut (.*);" \
        "  always #[expr {$period / 2}] clk = ~clk;" "  initial begin" "    #10;"
    for {set k 0} {$k < $clocks} {incr k} {
        # clk rises at 50 + k*100; therm changes at 10 + k*100, read at 45 + k*100
        lappend lines "    pd = [pd_at $k]; therm = 3'd[lindex $codes $k];" "    #35;" \
            "    \$display(\"%0d %b %b %b %b %b\", $k, sel, dout, ready, rsti, chop);" "    #65;"
    }
    lappend lines "    \$finish;" "  end" "endmodule"
    set f [open $work/gates_tb.sv w]; puts $f [join $lines \n]; close $f
    exec iverilog -g2012 -o $work/gates_tb.vvp $root/rtl/darvox_logic.sv $work/gates_tb.sv
    set rows {}
    foreach line [split [exec vvp -n $work/gates_tb.vvp] \n] {
        if {[regexp {^\d+ [01x]{3} [01x]{2} [01x] [01x] [01x]$} $line]} { lappend rows $line }
    }
    return [join $rows \n]
}

# GATES IN NGSPICE
proc pwl {name values} {
    # values: one level a clock, applied 10 ns into the clock, with an offset in ns
    global period
    lassign $values offset
    set points "0 [expr {[lindex $values 1] * 1.2}]"
    set previous [lindex $values 1]
    set k 0
    foreach value [lrange $values 1 end] {
        if {$value != $previous} {
            set t [expr {$k * $period + 10 + $offset}]
            append points " ${t}n [expr {$previous * 1.2}] [expr {$t + 0.1}]n [expr {$value * 1.2}]"
            set previous $value
        }
        incr k
    }
    return "v$name $name 0 pwl($points)"
}

proc gate_outputs {} {
    global root work codes clocks period
    set lines [list "logic gates against the RTL" \
        ".include $root/cir/logic_primitives.spice" ".include $root/cir/darvox_logic_gates.spice" \
        "vclk clk 0 pulse(0 1.2 [expr {$period / 2}]n 0.1n 0.1n [expr {$period / 2 - 0.1}]n ${period}n)"]
    set pd [list 0]
    foreach bit {0 1 2} { set therm$bit [list [expr {0.3 * $bit}]] }
    for {set k 0} {$k < $clocks} {incr k} {
        lappend pd [pd_at $k]
        foreach bit {0 1 2} { lappend therm$bit [expr {([lindex $codes $k] >> $bit) & 1}] }
    }
    lappend lines [pwl pd $pd] [pwl therm0 $therm0] [pwl therm1 $therm1] [pwl therm2 $therm2]
    lappend lines "ain \[clk pd therm2 therm1 therm0\] \[dclk dpd dt2 dt1 dt0\] bridge_in" \
        "xlogic dclk dpd dt2 dt1 dt0 ds2 ds1 ds0 dchop drsti ddout1 ddout0 dready darvox_logic" \
        "aout \[ds2 ds1 ds0 dchop drsti ddout1 ddout0 dready\] \[s2 s1 s0 chop rsti dout1 dout0 ready\] bridge_out" \
        ".model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n" \
        ".model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=0.1n t_fall=0.1n" \
        ".tran 1n [expr {$clocks * $period}]n" ".control" "set num_threads=1" "run" \
        "let k = 0" "while k lt $clocks" "  let t = k*${period}e-9 + 45e-9" \
        "  let i = length(time) - floor(mean(time ge t)*length(time) + 0.5)" \
        "  let sel = (v(s2)\[i\] gt 0.6)*100 + (v(s1)\[i\] gt 0.6)*10 + (v(s0)\[i\] gt 0.6)" \
        "  let dout = (v(dout1)\[i\] gt 0.6)*10 + (v(dout0)\[i\] gt 0.6)" \
        "  let rdy = v(ready)\[i\] gt 0.6" "  let rst = v(rsti)\[i\] gt 0.6" \
        "  let chp = v(chop)\[i\] gt 0.6" \
        "  echo \"row \$&k \$&sel \$&dout \$&rdy \$&rst \$&chp\"" "  let k = k + 1" "end" ".endc" ".end"
    set f [open $work/gates.sp w]; puts $f [join $lines \n]; close $f
    set result {}
    foreach line [split [exec ngspice -b $work/gates.sp 2>@1] \n] {
        if {[regexp {^row (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$} $line -> k sel dout rdy rst chp]} {
            lappend result [format "%d %03d %02d %d %d %d" $k $sel $dout $rdy $rst $chp]
        }
    }
    return [join $result \n]
}

test gates-match-rtl {the gate netlist gives the RTL's outputs at every clock} -body {
    set rtl [rtl_outputs]
    set gates [gate_outputs]
    set rtl_lines [split $rtl \n]
    set gate_lines [split $gates \n]
    set differences {}
    foreach a $rtl_lines b $gate_lines {
        if {$a ne $b} { lappend differences "rtl {$a} gates {$b}" }
    }
    list [llength $rtl_lines] [llength $gate_lines] [lrange $differences 0 4]
} -result [list 120 120 {}]

test gates-ready-rises {READY rises within the stimulus, so the DWA clocks are compared too} -body {
    set rtl [rtl_outputs]
    expr {[lindex [split $rtl \n] end 3] == 1}
} -result 1

test gates-chop-flips {CHOP flips at every clock after the release, so its comparison is not trivial} -body {
    set rtl [split [rtl_outputs] \n]
    set flips 0
    foreach a [lrange $rtl 3 end-1] b [lrange $rtl 4 end] {
        if {[lindex $a 5] ne [lindex $b 5]} { incr flips }
    }
    # low through power-down and up to the first edge after the release (row 3), then a flip a clock
    list [lmap row [lrange $rtl 0 4] { lindex $row 5 }] $flips
} -result [list {0 0 0 0 1} 116]

cleanupTests
