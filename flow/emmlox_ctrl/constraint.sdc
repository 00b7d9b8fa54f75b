# Emmlox control logic constraints

current_design emmlox_ctrl

set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]

# The serial master is taken to launch sdi, sle and rst_n on the falling
# edge of sclk and to hold them 1 to 5 ns after it (SPI mode 0), which leaves
# the block half a period of setup and keeps the reset release timed for
# recovery and removal.
set serial_inputs [get_ports {sdi sle rst_n}]
set_input_delay -clock sclk -clock_fall -max 5.0 $serial_inputs
set_input_delay -clock sclk -clock_fall -min 1.0 $serial_inputs
set_input_transition 0.5 $serial_inputs
set_input_transition 0.5 [get_ports sclk]

# The bank and the enables feed static analog controls with no capturing
# clock. An output delay of 15 ns makes every bit settle within 5 ns of the
# loading edge, well inside a period, so the bank never holds a mixed code
# for long. The load stands for the bias block's gates and their wiring.
set control_outputs [get_ports {band[*] en qe_en}]
set_output_delay -clock sclk -max 15.0 $control_outputs
set_output_delay -clock sclk -min 0.0 $control_outputs
set_load 0.02 $control_outputs
