# The flow takes the synthesis period from the next line, by its name.
set clk_period 6.25

# clock
# The bench clock arrives through 50 ohm with 200 ps edges; both edges are used.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.20 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock gates
# The comparator clocks leave through the kit's integrated gates, whose Liberty
# checks the enable against the rising edge. The timer infers a check on a
# plain gate only where the gated clock reaches a register, never on one that
# drives a port, so these margins serve only gates that clock registers.
set_clock_gating_check -setup 0.10 -hold 0.10
set comparator1_clock [get_pins latch1_gate/GCLK]
set comparator2_clock [get_pins clk2_gate/GCLK]

# drive and load
# Every output drives one of the kit's sg13g2_buf_4 (3.7 fF), or for sample1,
# opamp_reset and sample2 the sg13g2_nand2b_1 that holds them high in reset,
# beside the analog cells, through about 10 fF of wire.
set data_inputs [get_ports {reset_n speed cmp1 cmp2}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.015 [all_outputs]

# comparator decisions
# A comparator decides after the rising edge of its gated clock and the logic
# takes the decision on the falling edge half a tick later. The comparator,
# its output buffer and the wire get 2.2 ns of the 3.125 ns, counted from the
# clock at the gate, and the logic has one select after each input.
set_input_delay -clock clk -reference_pin $comparator1_clock -max 2.2 [get_ports cmp1]
set_input_delay -clock clk -reference_pin $comparator1_clock -min 0.2 [get_ports cmp1]
set_input_delay -clock clk -reference_pin $comparator2_clock -max 2.2 [get_ports cmp2]
set_input_delay -clock clk -reference_pin $comparator2_clock -min 0.2 [get_ports cmp2]

# reset
# reset_n is asserted at any time and released between 1.0 and 2.1 ns after a
# rising edge (a quarter tick in the benches), so its release is timed against
# both edges.
set_input_delay -clock clk -max 2.1 [get_ports reset_n]
set_input_delay -clock clk -min 1.0 [get_ports reset_n]

# speed pin
# speed changes at any time and enters through a two-flop synchroniser, so only
# its wire is bounded. The zero input delay gives the bound its start point.
set_input_delay -clock clk 0.0 [get_ports speed]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports speed]
set_false_path -hold -from [get_ports speed]

# analog controls
# Each control, launched on either edge, must reach its buffer 1.0 ns after
# that edge at the comparator gate, so that the switches and the arrays settle
# in the rest of the half tick. The comparator clocks themselves are held to
# the same 1.0 ns from the bench clock, with no hold check, since they set the
# reference of the others.
set controls [get_ports {track1 sample1 preamp_en up1[*] dn1[*] opamp_reset amplify track2 sample2 up2[*]
  dn2[*] speed_bias}]
set comparator_clocks [get_ports {latch1 clk2}]
set control_delay [expr {$clk_period / 2 - 1.0}]
set_output_delay -clock clk -reference_pin $comparator1_clock -max $control_delay $controls
set_output_delay -clock clk -clock_fall -reference_pin $comparator1_clock -max $control_delay -add_delay $controls
set_output_delay -clock clk -reference_pin $comparator1_clock -min 0.0 $controls
set_output_delay -clock clk -clock_fall -reference_pin $comparator1_clock -min 0.0 -add_delay $controls
set_output_delay -clock clk -max $control_delay $comparator_clocks
set_output_delay -clock clk -clock_fall -max $control_delay -add_delay $comparator_clocks

# output code
# dout and valid change at a rising edge and are read on the next one; the
# reader's setup and wire take half the period.
set code [get_ports {dout[*] valid}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $code
set_output_delay -clock clk -min 0.0 $code
