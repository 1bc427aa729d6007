# HL_MODE names the mode, fast (SPEED high) or low_power (SPEED low). Each mode is a flow variant of its own.
if {![info exists ::env(HL_MODE)]} {
  error "hl_ctrl.sdc: HL_MODE is not set"
}
switch -- $::env(HL_MODE) {
  fast {
    set period 10.0
    set high 5.5
  }
  low_power {
    set period 50.0
    set high 25.0
  }
  default {
    error "hl_ctrl.sdc: unknown mode $::env(HL_MODE)"
  }
}

# The fast-mode cycle is 0.5 ns shorter than the published 10.5 ns with the published 5.5 ns high
# time, so its low phase is 0.5 ns short as well.
create_clock -name CLK -period $period -waveform [list 0 $high] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# Every input changes 10 % of a cycle after CLK falls, while the capture latches are transparent, and
# holds until the same point of the next low phase.
set inputs [get_ports {A[*] D[*] WE CE SPEED}]
set input_delay [expr {0.1 * $period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_input_delay -clock CLK -clock_fall -max $input_delay $inputs
set_input_delay -clock CLK -clock_fall -min $input_delay $inputs

# latched address and data
# A_Q and D_Q settle before CLK rises, when the decoder and the write drivers start, and change no
# earlier than CLK falls, when the access has ended.
set latched [get_ports {A_Q[*] D_Q[*]}]
set_load 0.02 $latched
set_output_delay -clock CLK -max 0 $latched
set_output_delay -clock CLK -clock_fall -min 0 -add_delay $latched

# self-timed pulses
# CLK stops at the start gate. Beyond it the replica chain times every edge, so the timer treats the
# chain's nets as data, not as clock nets.
set_sense -type clock -stop_propagation -clocks [get_clocks CLK] [get_pins go_gate/X]

# PCH_B, WLEN_R, WLEN_W, WDEN and SE are timed by the replica chain from the rising edge, not by a
# clock edge. Their widths and the end of the access are judged by the transistor benches.
set pulses [get_ports {PCH_B WLEN_R WLEN_W WDEN SE}]
set_load 0.1 $pulses
set_output_delay -clock CLK 0 $pulses
set_false_path -to $pulses

# The chain's end tap closes done_latch, whose output stops go and with it the chain. The timer cuts
# this loop at the start gate's done input, and the arc is named here.
set_disable_timing -from A_N -to X [get_cells go_gate]
