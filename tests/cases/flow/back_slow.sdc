###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 12.8000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name fb_clk -period 10.8000 [get_ports {fb_clk}]
set_clock_uncertainty -setup 0.1000 fb_clk
set_clock_uncertainty -hold 0.0500 fb_clk
set_propagated_clock [get_clocks {fb_clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {lk}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay [get_ports {lk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[0]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[1]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[2]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[2]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[3]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_addr[3]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[0]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[1]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[2]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[2]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[3]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[3]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[4]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[4]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[5]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[5]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[6]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[6]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[7]}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_wdata[7]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_we}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_we}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {vhi}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay [get_ports {vhi}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {vlo}]
set_input_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay [get_ports {vlo}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[0]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[1]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[2]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[3]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {band[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {boost}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {boost}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cal_fail}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cal_fail}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[0]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[1]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[2]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {cp_trim[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {en}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {lock}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {lock}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {pfd_en}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {pfd_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {preset}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {preset}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[0]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[1]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[2]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[3]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[4]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[5]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[6]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[6]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[7]}]
set_output_delay 5.1200 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {clean_n[0]$_DFFE_PN0P_/CLK}] [get_ports {reg_rdata[7]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk}]\
    -to [get_clocks {fb_clk}] 12.8000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb_clk}]\
    -to [get_clocks {clk}] 10.8000
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {lk}]\
           [get_ports {rst_n}]\
           [get_ports {vhi}]\
           [get_ports {vlo}]] 12.8000
set_false_path -hold\
    -from [get_clocks {clk}]\
    -to [get_clocks {fb_clk}]
set_false_path -hold\
    -from [get_clocks {fb_clk}]\
    -to [get_clocks {clk}]
set_false_path -hold\
    -from [list [get_ports {lk}]\
           [get_ports {rst_n}]\
           [get_ports {vhi}]\
           [get_ports {vlo}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0470 [get_ports {boost}]
set_load -pin_load 0.0300 [get_ports {cal_fail}]
set_load -pin_load 0.0225 [get_ports {clk}]
set_load -pin_load 0.0470 [get_ports {en}]
set_load -pin_load 0.0225 [get_ports {fb_clk}]
set_load -pin_load 0.0450 [get_ports {lk}]
set_load -pin_load 0.0300 [get_ports {lock}]
set_load -pin_load 0.0470 [get_ports {pfd_en}]
set_load -pin_load 0.0470 [get_ports {preset}]
set_load -pin_load 0.0450 [get_ports {vhi}]
set_load -pin_load 0.0450 [get_ports {vlo}]
set_load -pin_load 0.0700 [get_ports {band[3]}]
set_load -pin_load 0.0700 [get_ports {band[2]}]
set_load -pin_load 0.0700 [get_ports {band[1]}]
set_load -pin_load 0.0700 [get_ports {band[0]}]
set_load -pin_load 0.0470 [get_ports {cp_trim[2]}]
set_load -pin_load 0.0470 [get_ports {cp_trim[1]}]
set_load -pin_load 0.0470 [get_ports {cp_trim[0]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[7]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[6]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[5]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[4]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[3]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[2]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[1]}]
set_load -pin_load 0.0300 [get_ports {reg_rdata[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fb_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {lk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {vhi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {vlo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[7]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
