current_design puf_ctrl

# CLOCKS
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# ACLK is CLK through the access gate, forwarded to the macro's timer. It idles high and follows
# CLK low in an access cycle, so its edges are CLK's own.
create_generated_clock -name ACLK -source [get_ports CLK] -combinational [get_ports ACLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# MACRO INPUT LATCHES
# The macro's latches for ROW, RD, WR and D close four gates after ACLK falls at its pin (input
# buffer, then the timer's access, quiet and latch enable) and reopen only after ACLK has risen and
# the non-overlap delay has passed. Data must settle 0.5 ns before that fall and hold 1.5 ns after it.
set latched [get_ports {ROW[*] RD WR D[*]}]
set_output_delay -clock ACLK -clock_fall -reference_pin [get_ports ACLK] -max 0.5 $latched
set_output_delay -clock ACLK -clock_fall -reference_pin [get_ports ACLK] -min -1.5 $latched

# SENSE OUTPUTS
# Q at the pins follows ACLK falling through the input buffer, access gate, delay cell, WLE, decoder,
# cell read and sense amplifier. The max delay is the read bench's aclk_to_q_ns on the extracted core:
# 5.39 ns at ss_cold, 5.89 ns at ss with 1.08 V and 110 C, and 5.97 ns there with mismatch (run by
# hand on both samples). Q holds until the next read.
set_input_delay -clock ACLK -clock_fall -max 6.0 [get_ports {Q[*]}]
set_input_delay -clock ACLK -clock_fall -min 1.0 [get_ports {Q[*]}]

# OTHER PINS
set plain_inputs [get_ports {RST_N PWRUP TM SCAN_IN}]
set_input_delay -clock CLK -max 4.0 $plain_inputs
set_input_delay -clock CLK -min 0.0 $plain_inputs
set plain_outputs [get_ports {SCAN_OUT SCAN_VALID DONE FAIL HDR_ON DIS WL_PARK SLEEP HOLD_EN}]
set_output_delay -clock CLK -max 4.0 $plain_outputs
set_output_delay -clock CLK -min 0.0 $plain_outputs
