# ---------------------------------------------------------------------------
# constraint.sdc  Clocks and port budgets of the corrector logic
# ---------------------------------------------------------------------------

# clocks
# clk_div4 at the fastest input, 500 MHz / 4; bus_clk at its fastest, 600 MHz
set logic_period 8.0
set bus_period   1.666
create_clock -name clk_div4 -period $logic_period [get_ports clk_div4]
create_clock -name bus_clk  -period $bus_period   [get_ports bus_clk]

# The domains meet only through synchronisers and the write handshake
set_clock_groups -asynchronous -group {clk_div4} -group {bus_clk}

# reset, asserted asynchronously and synchronised on release in each domain
set_false_path -from [get_ports rst_n]

# inputs from the core
# late and seen come from the toggle flop and detector, done and tdc from the
# sequencer and TDC flops, all clocked by the input clock. They are taken as
# settled one input period before the sampling edge, and may change right
# after it.
set input_period [expr {$logic_period / 4.0}]
set core_inputs [get_ports {late seen done tdc*}]
set_input_delay -max [expr {$logic_period - $input_period}] -clock clk_div4 $core_inputs
set_input_delay -min 0.0 -clock clk_div4 $core_inputs

# outputs to the core
# The codes must reach the blocks within 1.0 ns of the input edge. The
# divider takes 0.245 ns of it at the slow corner (clock_div4_tb), so 0.75 ns
# is left from clk_div4 to the output, with the kit buffer that drives it.
set output_budget 0.75
set core_outputs [get_ports {coarse* fine* load load_now acquire run bias_en}]
set_output_delay -max [expr {$logic_period - $output_budget}] -clock clk_div4 $core_outputs
set_output_delay -min 0.0 -clock clk_div4 $core_outputs
# an assumed 15 fF of wire and kit buffer input on each, not extracted
set_load 0.015 $core_outputs

# bus, at the flow's customary 20 % of the period on each side, since the
# SoC's bus timing is not given
set bus_inputs [get_ports {bus_write bus_addr* bus_wdata*}]
set_input_delay -max [expr {0.2 * $bus_period}] -clock bus_clk $bus_inputs
set_input_delay -min 0.0 -clock bus_clk $bus_inputs
set_output_delay -max [expr {0.2 * $bus_period}] -clock bus_clk [get_ports bus_rdata*]
set_output_delay -min 0.0 -clock bus_clk [get_ports bus_rdata*]

# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
