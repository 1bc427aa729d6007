.subckt hl_sense_amp BL BLB SE SAO SAOB VDD VSS

* local sense enable
Xrelease SE RELEASE VDD VSS hl_sense_release
Xenable RELEASE SE_TAIL VDD VSS hl_sense_tail

* tail
* At 0.7 um a weak sample at fs_hot, 1.2 V stayed undecided to the end of the window, and 1 um resolves
* it. A wider tail lowers the pair's gain ahead of the latch, which raises the latch's share of the offset.
Xtail TAIL SE_TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 0.75 um2 a device, above the 0.5 um2 floor, for about 7 mV of threshold sigma. Its drains, sources
* and gate set most of the charge that the precharge restores after every read.
Xin_bl XB BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xin_blb X BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled pair
* At 1.2 V both deciding nodes stall near half the supply, where a standard PMOS is barely on, and a
* split 5 mV from the offset stayed undecided to the end of the window (tt, kit cells). Low-vt latch
* PMOS regenerate from there, and they carry no current in hold because both nodes sit at VDD.
Xlatch_nb DECIDE_B DECIDE XB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um2, because 0.7 of its threshold shift reaches the offset at fs_hot, 1.2 V
Xlatch_n DECIDE DECIDE_B X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um2, because 0.7 of its threshold shift reaches the offset at fs_hot, 1.2 V
Xlatch_pb DECIDE_B DECIDE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its shift hardly reaches the offset
Xlatch_p DECIDE DECIDE_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its shift hardly reaches the offset

* output buffers
* The output latch loads SAO and SAOB unequally, by its held state, which gave 17.5 mV of offset at ff_hot,
* 1.98 V. Two inverters a side keep that load off the deciding nodes. The first trips low, so that the
* dip of the losing side does not pass.
Xbuffer_n DRIVE DECIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ strong against the pmos for the low trip
Xbuffer_p DRIVE DECIDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, l 0.25 because it is off in hold
Xbuffer_nb DRIVE_B DECIDE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ strong against the pmos for the low trip
Xbuffer_pb DRIVE_B DECIDE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, l 0.25 because it is off in hold
Xout_n SAO DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output latch input and wire
Xout_p SAO DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only restores the precharged level
Xout_nb SAOB DRIVE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output latch input and wire
Xout_pb SAOB DRIVE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only restores the precharged level

* precharge
* minimum, so that RELEASE sees little load and the deciding nodes little coupling
Xpre_decide_b DECIDE_B RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_decide DECIDE RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_xb XB RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_x X RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* equalisers
* low-vt so that they open last, after the precharge devices, and the two sides float from one level
Xequal_out DECIDE RELEASE DECIDE_B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xequal_mid X RELEASE XB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt hl_sense_release SE RELEASE VDD VSS

* SE from the controller is slow across 16 columns, so it only drives one small inverter here, and the
* precharge and equalisers get a sharp edge of their own.

* se inverted
Xlocal_bar_n SE_BAR SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the only load on SE
Xlocal_bar_p SE_BAR SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; on in hold, and its edge only ends the window

* precharge release
Xrelease_n RELEASE SE_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; turns the precharge back on at the end of the window
Xrelease_p RELEASE SE_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six small gates and the tail stage, l 0.25 because it is off in hold
.ends

.subckt hl_sense_tail RELEASE SE_TAIL VDD VSS

* The tail turns on two stages after RELEASE, so the precharge and equalisers are off before the pair
* draws current at any SE slope.
Xtail_bar_n TAIL_BAR RELEASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against the pmos, so it trips only once RELEASE is near the supply
Xtail_bar_p TAIL_BAR RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on in hold
Xenable_n SE_TAIL TAIL_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; turns the tail off at the end of the window
Xenable_p SE_TAIL TAIL_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ one tail gate, l 0.25 because it is off in hold
.ends
