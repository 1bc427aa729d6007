* a small extracted netlist: BL0 3.5 fF, BL1 2.5 fF, BLB0 4 fF, WL0 3.5 fF
.subckt tiny BL0 BL1 BLB0 WL0 VSS
X0 q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.9 as=0.12 ps=1.2 w=0.6 l=0.35
Cw0 BL0 VSS 2e-15
Cw1 BL0 BL1 1f
Cw2 BL0 WL0 0.5f
Cw3 BL1 VSS
+ 1.5e-15
Cw4 BLB0 VSS 4f
Cw5 WL0 VSS 3f
.ends tiny
