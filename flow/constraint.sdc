current_design adc_logic

# clock
# clkgen's logic_clk at 10 MHz, with registers on both edges
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set odd_stages [get_ports {s1_h s1_l s3_h s3_l s5_h s5_l}]
set even_stages [get_ports {s2_h s2_l s4_h s4_l s6_h s6_l}]
set flash [get_ports {f_lo f_mid f_hi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $odd_stages $even_stages $flash [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 -pin Y [get_ports preset]
set_load 0.05 [all_outputs]

# stage bits and flash
# Odd stages and the flash decide after the falling edge, even stages after the rising edge.
# ph1 and ph2 fall 0.9 to 2.5 ns after the logic's clock edge, and the slowest measured
# decision through the decode takes 2.74 ns (ss_cold), so 10 ns leaves room for small
# overdrives.
set_input_delay -clock clk -clock_fall -max 10 [concat $odd_stages $flash]
set_input_delay -clock clk -max 10 $even_stages
# A stage bit cannot change before its phase falls, at least 0.9 ns after the logic's clock edge.
set_input_delay -clock clk -clock_fall -min 0.7 $odd_stages
set_input_delay -clock clk -min 0.7 $even_stages
# The flash strobes as ph1e falls, at least 0.2 ns after the logic's clock edge.
set_input_delay -clock clk -clock_fall -min 0.2 $flash

# preset
# clkgen's flops and four gates put it 0.35 to 1.41 ns after the logic's clock port (kit
# Liberty at ff_n40C_1v95 and ss_100C_1v60, 0.5 pF on preset).
set_input_delay -clock clk -max 3 [get_ports preset]
set_input_delay -clock clk -min 0.3 [get_ports preset]

# reset release
# The synchroniser releases rst_n 0.16 to 0.58 ns after the logic's clock port, by the same
# Liberty.
set_input_delay -clock clk -max 1 [get_ports rst_n]
set_input_delay -clock clk -min 0.15 [get_ports rst_n]
# No removal check, because clkgen's clock gate holds back the edge that releases rst_n and
# the first logic clock edge comes a whole cycle later.
set_false_path -hold -from [get_ports rst_n]

# outputs
# The receiver registers D and DVALID on the next rising CLK edge, and 20 ns covers the wire
# to it and its setup time with wide margin.
set_output_delay -clock clk -max 20 [all_outputs]
# Its CLK edge leads the logic's gated clock by 0.25 ns or more, so no hold beyond zero is
# asked.
set_output_delay -clock clk -min 0 [all_outputs]
