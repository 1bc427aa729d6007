.subckt hl_dout_latch SAO SAOB Q VDD VSS

* set side
* weak pmos and strong nmos stack put the trip point low, so that the dip of the winning output cannot flip the latch
* minimum pmos and a 0.6 um stack keep that ratio at the smallest load on SAO and on the toggling nodes
Xset_pa QI SAOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xset_pb QI QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xset_na QI SAOB SET_MID VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xset_nb SET_MID QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* reset side
Xreset_pa QBI SAO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset_pb QBI QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset_na QBI SAO RESET_MID VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xreset_nb RESET_MID QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* q driver
* Sized for a buf_2 input and 10 fF and no more, because its gate is the latch's own load and all 16
* outputs toggle on a read of the complement word.
Xdrive_p Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdrive_n Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends
