current_design tx16_logic

# clocks from the divider chain
create_clock -name ck1 -period 1000 [get_ports ck1]
create_clock -name ck500 -period 2000 -waveform {0 1000} [get_ports ck500]

# ck500 comes from a div2 on ck1, so it rises on a ck1 rising edge one divider
# delay later, 26 ps at ff and 47 ps at ss in the transistor-level reset
# release runs
set_clock_latency -source -min 26 [get_clocks ck500]
set_clock_latency -source -max 47 [get_clocks ck500]

# jitter of the divided clocks
set_clock_uncertainty -setup 20 [get_clocks {ck1 ck500}]
set_clock_uncertainty -hold 10 [get_clocks {ck1 ck500}]
set_clock_transition 20 [get_clocks {ck1 ck500}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
# d8 drives the 8:4 stage's latch mux inputs and their wiring
set_load 5 [get_ports {d8[*]}]

# the host launches word on word_clk, the logic's own ck500 sent back, and
# needs up to half a ck500 period for its clock-to-output and the wiring both
# ways, with its fastest launch taken as 100 ps after the edge
set host_inputs [get_ports {word[*] reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ck500 -max 1000 $host_inputs
set_input_delay -clock ck500 -min 100 $host_inputs

# the comparator holds its decision from the strobe's rise until it is read
# three ck500 cycles later, so half a period is ample
set_input_delay -clock ck500 -max 1000 [get_ports cmp_out]
set_input_delay -clock ck500 -min 100 [get_ports cmp_out]

# static controls to the analog blocks and the register port, half a period
set slow_outputs [get_ports {reg_rdata[*] post_en[*] dcc_code[*] cmp_trim[*] cmp_clk cal_short status[*]}]
set_output_delay -clock ck500 -max 1000 $slow_outputs
set_output_delay -clock ck500 -min 0 $slow_outputs

# d8 must change 60 to 350 ps after ck2 rises, and ck1 follows ck2 by one
# divider delay (25 ps at ff, 47 ps at ss in the same runs), so from ck1 at the
# port it must change no earlier than 35 ps and no later than 303 ps after
# each ck1 edge
set d8_ports [get_ports {d8[*]}]
set_output_delay -clock ck1 -max 197 $d8_ports
set_output_delay -clock ck1 -max 197 -clock_fall -add_delay $d8_ports
set_output_delay -clock ck1 -min -35 -add_delay $d8_ports
set_output_delay -clock ck1 -min -35 -clock_fall -add_delay $d8_ports

# the mux passes late to d8 only while ck1 is high, and late is caught while
# ck1 is low, so d8 moves with the select and never with the latch opening
set_false_path -from [get_cells {serializer.late*}] -to $d8_ports

# half[7:0] changes on ck1 rising while the mux shows late, and is stable long
# before the falling edge selects it, so d8 moves with the select alone
set_false_path -from [get_cells {serializer.half*}] -to $d8_ports

# rst_n is released through two flops on each clock
set_false_path -from [get_ports rst_n]

# rst1_n also holds the 16:8 latch muxes open through their enable gate, and is
# released once after a ck1 rising edge while half is still cleared, so the
# gate's hold check against the falling edge is not timed
set_false_path -hold -from [get_cells {reset1[1]$_DFF_PN1_}] -fall_to [get_clocks ck1]

# clock arrivals from the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
