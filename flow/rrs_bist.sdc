# rrs_bist on the macro's CLK, 15 ns as in benches/rw.sp. The self-test launches on the falling
# edge and the macro captures on the rising edge (design review R13); Q and RDY are sampled at
# the rising edge. Delays count from CLK at the port, which is the macro's CLK pin.
create_clock -name clk -period 15.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# test port into the macro: each input passes the TEST NAND into an input flop clocked through
# the RDY gate. Setup 1.5 ns before CLK rises at the pin (an estimate, not yet simulated); hold
# 1.0 ns after it, since the flops see CLK up to about 0.6 ns late at ss (architecture,
# "Budgets"). done, pass and fail are read by the test controller on the same edge.
set to_macro [get_ports {tce twe ta[*] td[*] margin done pass fail}]
set_output_delay -clock clk -max 1.5 $to_macro
set_output_delay -clock clk -min -1.0 $to_macro
set_load 0.02 [all_outputs]

# RDY and Q from the macro, from CLK's rise, sampled at the next rise: Q is valid 5.58 ns after
# CLK at ss (rw, the sign-off run of this stage); RDY returns 6.33 ns after CLK at tt
# (benches/power.sp, t_rdy_read_ns, same run), about 9.8 ns at ss scaled by the access times (not
# measured there). Both move no earlier than 0.3 ns after CLK (RDY falls about 1.0 ns after it
# at tt, read_wave).
set_input_delay -clock clk -max 6.5 [get_ports {q[*]}]
set_input_delay -clock clk -max 10.0 [get_ports rdy]
set_input_delay -clock clk -min 0.3 [get_ports {rdy q[*]}]

# start and checker from the test controller, set before rst_n rises and held for the run
set from_ctrl [get_ports {start checker}]
set_input_delay -clock clk -max 5.0 $from_ctrl
set_input_delay -clock clk -min 0.0 $from_ctrl

# rst_n is asynchronous; its release is taken again by the two-stage arm register, so it keeps
# a bound on its recovery paths and no hold check
set_max_delay 7.5 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
