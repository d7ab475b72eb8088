# Divider-control logic constraints
current_design divctl_logic

# Virtual clock of the block's registers
create_clock -name vclk -period 1.60 -waveform {0 0.80}
set_clock_uncertainty 0.03 [get_clocks vclk]

# Register outputs and the block's inputs
set_input_delay 0.45 -clock vclk [get_ports {count_q[*] last_b_q half_q[*] tc_q mod_b_q}]
set_input_delay 0.20 -clock vclk [get_ports {P[*] RESET_B}]

# Register inputs and the block's outputs
set_output_delay 0.25 -clock vclk [get_ports {count_d[*] last_b_d half_d[*] tc_d mod_b_d reset_b_d}]
set_output_delay 0.20 -clock vclk [get_ports {TC MOD}]
set_load 0.020 [get_ports {TC MOD}]
