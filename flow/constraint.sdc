# pll_ctrl (rtl/pll_ctrl.sv) in the product: read by the stock flow (flow/config.mk) and by the flow
# bench at the slow and at the fast corner on the routed database (benches/flow.py). Times in ns,
# capacitance in pF (the kit's Liberty units).
current_design pll_ctrl

# ---- clocks ----
# clk = clk_ref2, the reference / 2: 75-78.125 MHz for a 150-156.25 MHz reference; timed at the
# fastest.
set clk_period 12.8
create_clock -name clk -period $clk_period [get_ports clk]
# fb_clk = fb_div2, the output / 64: 78.125 MHz in lock on the fastest reference, but the Gray counter
# must also count right while the search steps the bank and while a loop that cannot lock rails
# vctrl: the bank's top reaches 5.895 GHz (vco.f_top_ghz at slow, -40 C, extracted stack, sign-off
# run Y of docs/results.md), 92.1 MHz after / 64. Timed at 10.8 ns (92.6 MHz).
set fb_period 10.8
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
# the reference's and the TSPC dividers' jitter is a few ps; the rest is margin
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- the two clocks are asynchronous (one follows the reference, the other the oscillator) ----
# What crosses: the Gray count gray_f (fb_clk) into the two-flop g1/g2 (clk); the toggle tog_c (clk)
# into the watchdog's tog_f (fb_clk); the watchdog's ref_lost_f (fb_clk) into wd_s (clk) and, as an
# asynchronous clear, into the qualification-clear flops qc (clk); rst_n (timed on clk below) into
# the fb_clk domain's reset flops rf. Each keeps a bound instead of a false path: no more than the
# launching clock's period from flop to flop, clock latency aside, so that the Gray bits, which
# change one at a time, never arrive more than one count apart. No hold check across: a sample
# either side of the edge is what the synchronisers are there for.
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks clk] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb_clk] $clk_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb_clk]

# ---- drivers and loads (design/pll_top.spice, docs/blocks.md) ----
# clocks: the TSPC divider's output inverter (2 / 1 um) and ~150 um of wire (22.5 fF); inv_1 is
# weaker, so its edges are no faster than the real one's
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk fb_clk}]
set_load 0.0225 [get_ports {clk fb_clk}]
# lk: lockdet's kit nor2_1; vhi, vlo: vwin's kit and2_1; each over ~300 um of wire (45 fF)
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports lk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports {vhi vlo}]
set_load 0.045 [get_ports {lk vhi vlo}]
# the register bus and the reset come from the host's logic: a kit buf_2 each
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
# outputs into the analog blocks: pll_top's kit buf_1 at the far end of the route (band bits ~450 um
# to the stack, 68 fF; the others ~300 um to the pump row, 45 fF) plus its input (~2 fF)
set_load 0.070 [get_ports {band[*]}]
set_load 0.047 [get_ports {en preset pfd_en cp_trim[*] boost}]
# outputs to the host: its flops' inputs and ~200 um of wire
set_load 0.030 [get_ports {lock cal_fail reg_rdata[*]}]

# ---- on-chip variation: 5 % early and late on every cell and net delay, data and clock ----
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- port delays (after the loads and derates, which the mean arrival depends on) ----
# The host's logic and the analog blocks' samplers run on clk (clk_ref2) from the same divider, so
# port budgets count from the mean arrival of clk at this block's registers (the sign-off tool's
# helper; plain '-clock clk' until the tree is built, a reference pin after it: flow/post_cts.tcl
# sources this file again then). 40 % of the period is the outside's own (clock-to-out and wire in,
# wire and setup out); none of it at hold.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_max [expr {0.4 * $clk_period}]
# the register bus, from the host
set bus_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  {*}$outside -max $io_max $bus_in
set_input_delay  {*}$outside -min 0       $bus_in
# every output leaves a flop: the bus's read data and lock, cal_fail to the host; en, band, preset,
# pfd_en, cp_trim and boost into the analog blocks, which take them as levels
set outs [get_ports {reg_rdata[*] en band[*] preset pfd_en cp_trim[*] boost lock cal_fail}]
set_output_delay {*}$outside -max $io_max $outs
set_output_delay {*}$outside -min 0       $outs
# Asynchronous inputs: lk (lockdet's flops on the delayed reference and feedback), vhi and vlo (a
# comparator) pass two flops each; rst_n is asserted at any time and released through the reset
# synchronisers rc (clk), rf (fb_clk) and qc (clk). Each keeps the same budget and a bound to its
# first flop within a clock period, clock latency aside; no hold or removal check, since a sample
# either side of the edge is what the two flops are for.
set async_in [get_ports {lk vhi vlo rst_n}]
set_input_delay  -clock clk -max $io_max $async_in
set_input_delay  -clock clk -min 0       $async_in
set_max_delay -ignore_clock_latency -from $async_in $clk_period
set_false_path -hold -from $async_in
