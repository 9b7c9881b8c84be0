# ------------------------------------------------------------------------------------------------------------
# cuydel_logic.sdc   Clocks, port budgets and crossings of the logic
# ------------------------------------------------------------------------------------------------------------
current_design cuydel_logic

# ---------------------------------------------------------------- clocks
# clk_upd is the 2.0 GHz input over 16; the host clock is the logic bench's 40 MHz
set clk_period  8.0
set host_period 25.0
set io_fraction 0.2

create_clock -name clk_upd  -period $clk_period  [get_ports clk_upd]
create_clock -name host_clk -period $host_period [get_ports host_clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- update-side ports
# dec comes from the detector, clocked from the same input as the divider, and bias_ready and standby enter
# synchronisers; each gets a fifth of the period, as do the codes to the line
set update_inputs  [get_ports {dec bias_ready standby}]
set update_outputs [get_ports {lock oor sel_e[*] sel_o[*] wo[*] position[*] state[*] div_rst tails_on}]
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk_upd $update_inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk_upd $update_outputs

# ---------------------------------------------------------------- host ports
set host_inputs [get_ports {host_write host_address[*] host_wdata[*]}]
set_input_delay  [expr {$host_period * $io_fraction}] -clock host_clk $host_inputs
set_output_delay [expr {$host_period * $io_fraction}] -clock host_clk [get_ports {host_rdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- reset
# rst_n is released with no relation to either clock and is not timed. Through the release the gate's latch
# holds 0, because its enable comes from flops that the same reset clears, the gated flops see no edge until
# the bias flops have counted two updates, and the other ungated flops are synchronisers. On the host side
# only the snapshot request can toggle on the first edge, and its handshake takes either outcome. Timed as a
# clk_upd input, the release into the latch's gate read as a clock-gating hold miss.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- crossings
# The two clocks have no phase relation. Every crossing is a toggle through two flops whose bus (transfer_*,
# snap_*) holds still from before the toggle until the answer returns, or the Gray-coded update count. Setup
# across is bounded to one update period, so that a bus settles before its toggle has passed the synchroniser,
# and hold across is not timed, because no edge of one clock is fixed against the other.
set_max_delay $clk_period -from [get_clocks clk_upd]  -to [get_clocks host_clk]
set_max_delay $clk_period -from [get_clocks host_clk] -to [get_clocks clk_upd]
set_false_path -hold -from [get_clocks clk_upd]  -to [get_clocks host_clk]
set_false_path -hold -from [get_clocks host_clk] -to [get_clocks clk_upd]
