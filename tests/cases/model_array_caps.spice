* a two-column slice of an extracted array, capacitors only
.subckt hl_bitcell BL BLB WL RWLB VDD VSS
C0 BL VSS 9f
.ends
.subckt hl_array BL0 BLB0 BL1 BLB1 WL15 RWLB15 VDD VSS
Cw0 BL0 BLB0 0.05f
Cw1 BL0 RWLB15 1.3201e-16
Cw2 BL0 VSS 2.9f
Cw3 BLB0 VSS 3.1f
Cw4 WL15 VSS 1.2e-15
Cw5 RWLB15 VSS 4f
Cw6 WL15 RWLB15 0.5f
X0 BL0 WL15 xr15c0_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35
.ends
