.subckt hl_precharge BL BLB PCH_B VDD

* l 0.15 is safe for leakage here because both ends sit at VDD in hold
* Sized to the extracted bitline (about 72 fF) rather than for speed, because every read charges PCH_B
* across 16 columns. The precharge has at least the 5 ns CLK low time to restore a written bitline.
XpBL BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ full swing back to 95 % in 1.5 ns at 1.62 V, sf_cold, 4 ns at 1.2 V
XpBLB BLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ full swing back to 95 % in 1.5 ns at 1.62 V, sf_cold, 4 ns at 1.2 V
Xeq BL PCH_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; split below 1 uV 5 ns after a full-swing write at 1.62 V, sf_cold

.ends hl_precharge
