* a small controller in the form that rtl/to_spice.py types out: a two-stage fast section, a four-stage
* slow section, the start gate, the done latch and the SE driver

.subckt hl_ctrl CLK SE VDD VSS
Xclock_buffer CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_8
Xtie VSS VSS VDD VDD high Xtie_LO_open sky130_fd_sc_hd__conb_1
Xdone_latch high sequence_end clk_buf VSS VSS VDD VDD done sky130_fd_sc_hd__dlrtp_1
Xgo_gate done ce_q clk_buf VSS VSS VDD VDD go sky130_fd_sc_hd__and3b_4
Xfast_stage_0__inverter fast_chain0 VSS VSS VDD VDD fast_chain1 sky130_fd_sc_hd__inv_1
Xfast_stage_1__inverter fast_chain1 VSS VSS VDD VDD fast_chain2 sky130_fd_sc_hd__inv_1
Xslow_stage_0__inverter slow_chain0 VSS VSS VDD VDD slow_chain1 sky130_fd_sc_hd__inv_1
Xslow_stage_1__inverter slow_chain1 VSS VSS VDD VDD slow_chain2 sky130_fd_sc_hd__inv_1
Xslow_stage_2__inverter slow_chain2 VSS VSS VDD VDD slow_chain3 sky130_fd_sc_hd__inv_1
Xslow_stage_3__inverter slow_chain3 VSS VSS VDD VDD slow_chain4 sky130_fd_sc_hd__inv_1
Xstart_fast go speed_q VSS VSS VDD VDD fast_chain0 sky130_fd_sc_hd__and2_0
Xsense_start_gate fast_chain2 slow_chain2 VSS VSS VDD VDD sense_start sky130_fd_sc_hd__or2_2
Xread_end fast_chain2 slow_chain4 VSS VSS VDD VDD sequence_end sky130_fd_sc_hd__or2_2
Xpch_b_driver go VSS VSS VDD VDD PCH_B sky130_fd_sc_hd__buf_8
Xse_driver we_q go sense_start VSS VSS VDD VDD SE sky130_fd_sc_hd__and3b_4
Cwire_SE SE VSS {1.50f*sw_fox_cap}
Cwire_done done VSS {2.20f*sw_fox_cap}
Cwire_go go VSS {4.30f*sw_fox_cap}
Cwire_high high VSS {2.20f*sw_fox_cap}
Cwire_fast_chain1 fast_chain1 VSS {2.20f*sw_fox_cap}
Cwire_fast_chain2 fast_chain2 VSS {2.90f*sw_fox_cap}
Cwire_slow_chain1 slow_chain1 VSS {2.20f*sw_fox_cap}
Cwire_slow_chain2 slow_chain2 VSS {2.90f*sw_fox_cap}
Cwire_slow_chain3 slow_chain3 VSS {2.20f*sw_fox_cap}
Cwire_slow_chain4 slow_chain4 VSS {2.20f*sw_fox_cap}
Cwire_sense_start sense_start VSS {2.20f*sw_fox_cap}
Cwire_sequence_end sequence_end VSS {2.20f*sw_fox_cap}
.ends hl_ctrl
