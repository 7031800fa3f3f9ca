# phase table: SPI mode 0 from the host, word pairs to the DACs

# clock
# 50 MHz serial clock from the host, idle low between frames
create_clock -name sclk -period 20.0 [get_ports sclk]
# the host's clock jitter (0.2 ns) and a small hold guard band
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
# slew at the registers before the tree is built; propagated clocks replace it
set_clock_transition 0.5 [get_clocks sclk]

# on-chip variation, as sign-off times it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# the serial pins come in through pad buffers, the code from the beamformer's standard cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {sclk cs_n mosi rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*]}]
# miso drives the route to the pad ring's output cell
set_load 0.05 [get_ports miso]
# a DAC bit is one minimum inverter (about 2 fF) at the end of a route of a few hundred um
set_load 0.02 [get_ports {wi[*] wq[*]}]

# serial inputs
# The host launches mosi and cs_n on the falling edge, half a period ahead of the rising edge that samples them.
# Its clock-to-output time is at most 3.5 ns, and the board adds up to 0.5 ns.
set_input_delay -clock sclk -clock_fall -max 4.0 [get_ports {mosi cs_n}]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports {mosi cs_n}]

# serial output
# miso is launched on the falling edge and sampled by the host on the next rising edge. The host needs 3 ns of
# setup and the round trip on the board (sclk out, miso back) takes up to 1 ns. It holds for 0.5 ns after its edge.
set_output_delay -clock sclk -max 4.0 [get_ports miso]
set_output_delay -clock sclk -min -0.5 [get_ports miso]

# phase code
# The beamformer's logic settles the code within 6 ns of an sclk edge, and holds it at least 1 ns.
set_input_delay -clock sclk -max 6.0 [get_ports {code[*]}]
set_input_delay -clock sclk -min 1.0 [get_ports {code[*]}]

# DAC words
# The DAC settles the output phase in at most 24 ns after its word changes, so a word may take 12 ns from the edge
# or code that moves it and still settle within 50 ns; that leaves 8 ns of the period. The DAC inputs have no hold
# requirement.
set_output_delay -clock sclk -max 8.0 [get_ports {wi[*] wq[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {wi[*] wq[*]}]

# reset
# rst_n is asynchronous and is released with sclk stopped, a period or more ahead of the first frame. Its release
# must still reach every register within one period, so it keeps a bound and no hold check.
# The input delay only makes the port a start point for the bound.
set_input_delay -clock sclk -max 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
