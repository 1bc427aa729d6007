* hl_decoder: 4-to-16 row decoder with WL and RWLB drivers

* Every PMOS that is off in hold is at L 0.25 or more, because pfet_01v8 at L 0.15 leaks about
* 10 nA/um at 1.4 V, ff, 70 C and L 0.25 brings that down to about 2 pA/um. Nand2 pull-ups that
* are on in hold stay at L 0.15.
* Junctions use ad = as = w*0.29 and pd = ps = 2*(w+0.29).

* predecode of one address pair
* The address settles during the setup time, ahead of the edge, so the predecode and the row select are
* sized for their loads and energy rather than for speed.
* PD<k>B is low while {AH,AL} = k
.subckt hl_decoder_predecode AL AH PD0B PD1B PD2B PD3B VDD VSS

* inverted address
XPINVL ALB AL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two nand inputs
XNINVL ALB AL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPINVH AHB AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two nand inputs
XNINVH AHB AH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* nand2 gates, each drives four nor2 inputs and the lane across the rows
XP0A PD0B ALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP0B PD0B AHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XN0A PD0B ALB N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, fall selects four rows
XN0B N0 AHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series
XP1A PD1B AL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP1B PD1B AHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XN1A PD1B AL N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, fall selects four rows
XN1B N1 AHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series
XP2A PD2B ALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP2B PD2B AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XN2A PD2B ALB N2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, fall selects four rows
XN2B N2 AH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series
XP3A PD3B AL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3B PD3B AH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XN3A PD3B AL N3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, fall selects four rows
XN3B N3 AH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series
.ends hl_decoder_predecode

* one row: select, WL driver and RWLB driver
* WDENB is WDEN inverted, shared by all rows
.subckt hl_decoder_row PLB PHB WLEN_W WLEN_R WDENB WL RWLB VDD VSS

* nor2 row select
XPSA SELP PLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series, select rises within the setup time
XPSB SEL PHB SELP VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series
XNSA SEL PLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect edge
XNSB SEL PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect edge

* WL driver
* WLEN_W sits at the top of the stack because it arrives last
XPWA WLB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ends the pulse through the inverter, which drives the 12 um pull-up
XPWB WLB WLEN_W VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ends the pulse through the inverter, which drives the 12 um pull-up
XNWA WLB WLEN_W NW VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series drive the 12 um pull-up
XNWB NW SEL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
XPWL WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 32 access gates, wire and the pull of the falling bitlines; 4 um took 1.3 ns from 10 to 50 % at sf_cold, 1.2 V, and 12 um brings WL to 90 % 0.12 ns sooner than 10 um, with the 4 um pull-down
XNWL WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds WL low against coupling from the bitlines; 4 um takes WL from 50 to 10 % in 0.10 ns against 0.14 ns with 2 um at sf_cold, 1.2 V, so that the bitline drive can end with the word line

* read enable
* RDB drives the tail inverter and the pull-up gate, so both change one stage after it
XPRA RDB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the read pulse
XPRB RDB WLEN_R VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the read pulse
XNRA RDB WLEN_R NR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series drive the 6 um tail inverter
XNRB NR SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* tail gate
XPTG TG RDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charges the 3.4 um2 tail gate; at 6 um the fast read at tt, 1.8 V took 0.14 pJ more for 23 mV more split at ff_hot
XNTG TG RDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the tail off promptly, ends the read

* RWLB pull-down
XNTAIL RWLB TG VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ one finger, long for leakage; at 13.44 um the drawn decoder read 266 mV at tt, 1.8 V and the read took 8.34 pJ, and this width reads 0.4 pJ less and still splits 75 mV at ff_hot, 1.62 V

* RWLB pull-up gate, off while this row reads or while WDEN is high
XPUA PUG RDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pull-up back on after the read
XPUB PUG WDENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pull-up off at the write start, ahead of the write drivers
XNUA PUG WDENB NU VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, low in hold
XNUB NU RDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series

* RWLB pull-ups
XPUP RWLB PUG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ restores 40 fF and the row's buffers after a write, on in hold
XPKEEP RWLB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, a few uA against the tail
.ends hl_decoder_row

.subckt hl_decoder A0 A1 A2 A3 WLEN_W WLEN_R WDEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDD VSS

* WDEN inverted for all rows
XPWD WDENB WDEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 pull-up gate nand inputs
XNWD WDENB WDEN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the pull-ups before the write drivers pull a bitline low

* predecode
XPLO A0 A1 PL0B PL1B PL2B PL3B VDD VSS hl_decoder_predecode
XPHI A2 A3 PH0B PH1B PH2B PH3B VDD VSS hl_decoder_predecode

* rows, row = 4*A3:A2 + A1:A0
XROW0 PL0B PH0B WLEN_W WLEN_R WDENB WL0 RWLB0 VDD VSS hl_decoder_row
XROW1 PL1B PH0B WLEN_W WLEN_R WDENB WL1 RWLB1 VDD VSS hl_decoder_row
XROW2 PL2B PH0B WLEN_W WLEN_R WDENB WL2 RWLB2 VDD VSS hl_decoder_row
XROW3 PL3B PH0B WLEN_W WLEN_R WDENB WL3 RWLB3 VDD VSS hl_decoder_row
XROW4 PL0B PH1B WLEN_W WLEN_R WDENB WL4 RWLB4 VDD VSS hl_decoder_row
XROW5 PL1B PH1B WLEN_W WLEN_R WDENB WL5 RWLB5 VDD VSS hl_decoder_row
XROW6 PL2B PH1B WLEN_W WLEN_R WDENB WL6 RWLB6 VDD VSS hl_decoder_row
XROW7 PL3B PH1B WLEN_W WLEN_R WDENB WL7 RWLB7 VDD VSS hl_decoder_row
XROW8 PL0B PH2B WLEN_W WLEN_R WDENB WL8 RWLB8 VDD VSS hl_decoder_row
XROW9 PL1B PH2B WLEN_W WLEN_R WDENB WL9 RWLB9 VDD VSS hl_decoder_row
XROW10 PL2B PH2B WLEN_W WLEN_R WDENB WL10 RWLB10 VDD VSS hl_decoder_row
XROW11 PL3B PH2B WLEN_W WLEN_R WDENB WL11 RWLB11 VDD VSS hl_decoder_row
XROW12 PL0B PH3B WLEN_W WLEN_R WDENB WL12 RWLB12 VDD VSS hl_decoder_row
XROW13 PL1B PH3B WLEN_W WLEN_R WDENB WL13 RWLB13 VDD VSS hl_decoder_row
XROW14 PL2B PH3B WLEN_W WLEN_R WDENB WL14 RWLB14 VDD VSS hl_decoder_row
XROW15 PL3B PH3B WLEN_W WLEN_R WDENB WL15 RWLB15 VDD VSS hl_decoder_row
.ends hl_decoder
