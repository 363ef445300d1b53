# bl_coef timing. Time 0 is p2's fall; the phases are level-shifted copies of the core's
# phase lines at 1 MHz. The non-overlap is the least that the clock bench measured over the
# sign-off corners and crossings, 6.66 ns at ff 3.6 V -40 C (11.7 ns at fast_hot, 12.6 at
# tt), since the code must settle within it.
current_design bl_coef

set period 1000.0
set gap 6.6
create_clock -name p1 -period $period -waveform [list $gap [expr {$period / 2}]] [get_ports p1]
create_clock -name p2 -period $period -waveform [list [expr {$period / 2 + $gap}] $period] [get_ports p2]
set_clock_uncertainty 0.1 [all_clocks]

# the shifters' edges
set_input_transition 0.5 [all_inputs]

# ld and the codes change in the first half of phi1, so each capturing fall sees them
# settled (bin at p1's fall, ain at p2's fall)
set code_inputs [get_ports {ld bin[*] ain[*]}]
set_input_delay -clock p1 -max 250.0 $code_inputs
set_input_delay -clock p1 -min 5.0 $code_inputs

# rst_n is asynchronous; the register synchronises its release
set_input_delay -clock p2 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Each code must settle in the non-overlap after its fall, 5 ns before the next phase
# rises, leaving that much to the level shifter: b before p2 rises, a and clr before p1.
set_output_delay -clock p2 -max 5.0 [get_ports {b[*]}]
set_output_delay -clock p2 -min 0.0 [get_ports {b[*]}]
set_output_delay -clock p1 -max 5.0 [get_ports {a[*] clr}]
set_output_delay -clock p1 -min 0.0 [get_ports {a[*] clr}]

# a level shifter's input on each output
set_load 0.01 [all_outputs]
