current_design darvox_logic

# CLOCK
# The logic clock is CLKO from the phases block, 6.144 MHz.
set period 162.76
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# SUPPLY DROOP
# The logic runs from VDDL, which sags by up to 59 mV at ss while the logic switches, and the
# slow library is at 1.08 V. The setup uncertainty carries the 124 ps by which the code to SEL
# edges arrived late on the drooped supply at ss. A voltage derate would not stay, because the
# timing report sets its own global derate after reading this file.
set droop_delay 0.13
set_clock_uncertainty -setup [expr {0.2 + $droop_delay}] [get_clocks clk]

# QUANTISER TO DAC SELECT
# At slow the strobe follows the PH1E pin edge, 4 ns before mid-period, by 1.24 ns and the
# latches decide 0.74 ns later (strobe and quant testbenches), so the code arrives 2.0 ns after
# that edge. SEL must reach int1's gates 0.5 ns before PH2 rises at mid-period.
set strobe_delay 1.24
set latch_delay 0.74
set therm_arrival [expr {$period / 2 - 4.0 + $strobe_delay + $latch_delay}]
set sel_required [expr {$period / 2 - 0.5}]
set_input_delay $therm_arrival -clock clk [get_ports {therm[*]}]
set_output_delay [expr {$period - $sel_required}] -clock clk [get_ports {sel[*]}]

# OTHER PORTS
set_output_delay [expr {$period * 0.2}] -clock clk [get_ports {dout[*] ready rsti chop}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# POWER-DOWN
# pd is an asynchronous reset from the macro pin. Its release is synchronised for the wake-up
# counter, and the other flip-flops hold constant data at release, so no recovery check applies.
set_false_path -from [get_ports pd]
