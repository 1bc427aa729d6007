write margin: WL15 ramped slowly against the worst background

.include ../spice/hl_bitcell.sp
.include ../spice/hl_array.sp
.include ../spice/hl_write_driver.sp
.include ../spice/hl_decoder.sp

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* bench drivers
Xbd0 vdrv 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Xbd1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
Xbd2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
Xbd3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
Xbd4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
Xbd5 0 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
Xbd6 0 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
Xbd7 0 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
Xbd8 0 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
Xbd9 0 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
Xbd10 0 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
Xbd11 0 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
Xbd12 0 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
Xbd13 0 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
Xbd14 0 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
Xbd15 0 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2
Xbwden vdrv 0 0 vdrv vdrv wden sky130_fd_sc_hd__buf_2
Xba0 vdrv 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xba1 vdrv 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xba2 vdrv 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xba3 vdrv 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xbwlenw vdrv 0 0 vdrv vdrv wlen_w sky130_fd_sc_hd__buf_2
Xbwlenr 0 0 0 vdrv vdrv wlen_r sky130_fd_sc_hd__buf_2
Xbwloff 0 0 0 vdrv vdrv wloff sky130_fd_sc_hd__buf_2

* word line of row 15, the swept stimulus
* WL steps to half the supply in 5 ns and then ramps slowly to the supply. A cell that trips on the
* step is read at the WL level where it flips, which lags and so gives less margin.
.param ramp_start = 5n
.param ramp_time = 100n
.csparam ramp_start = {ramp_start}
.csparam ramp_end = {ramp_start + 5n + ramp_time}
Vwl wl15 0 pwl(0 0 {ramp_start} 0 {ramp_start + 5n} {vdd/2} {ramp_start + 5n + ramp_time} {vdd})

* write drivers
Xwd0 d0 wden bl0 blb0 vdd 0 hl_write_driver
Xwd1 d1 wden bl1 blb1 vdd 0 hl_write_driver
Xwd2 d2 wden bl2 blb2 vdd 0 hl_write_driver
Xwd3 d3 wden bl3 blb3 vdd 0 hl_write_driver
Xwd4 d4 wden bl4 blb4 vdd 0 hl_write_driver
Xwd5 d5 wden bl5 blb5 vdd 0 hl_write_driver
Xwd6 d6 wden bl6 blb6 vdd 0 hl_write_driver
Xwd7 d7 wden bl7 blb7 vdd 0 hl_write_driver
Xwd8 d8 wden bl8 blb8 vdd 0 hl_write_driver
Xwd9 d9 wden bl9 blb9 vdd 0 hl_write_driver
Xwd10 d10 wden bl10 blb10 vdd 0 hl_write_driver
Xwd11 d11 wden bl11 blb11 vdd 0 hl_write_driver
Xwd12 d12 wden bl12 blb12 vdd 0 hl_write_driver
Xwd13 d13 wden bl13 blb13 vdd 0 hl_write_driver
Xwd14 d14 wden bl14 blb14 vdd 0 hl_write_driver
Xwd15 d15 wden bl15 blb15 vdd 0 hl_write_driver

* row drivers in the write state, their own WL outputs left on the decoder
Xdec a0 a1 a2 a3 wlen_w wlen_r wden
+ dwl0 dwl1 dwl2 dwl3 dwl4 dwl5 dwl6 dwl7 dwl8 dwl9 dwl10 dwl11 dwl12 dwl13 dwl14 dwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 hl_decoder

* array
Xa bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 hl_array

* stored states: rows 0 to 14 hold 0xffff, row 15 holds 0xfffe and is written with 0x0001
* column 0 is written to the value that rows 0 to 14 hold, so all 15 of its unselected buffers
* sink into its low bitline, while columns 1 to 15 differ and lift every RWLB
.ic v(xa.xr0c0_q)={vdd} v(xa.xr0c0_qb)=0 v(xa.xr0c1_q)={vdd} v(xa.xr0c1_qb)=0 v(xa.xr0c2_q)={vdd} v(xa.xr0c2_qb)=0 v(xa.xr0c3_q)={vdd} v(xa.xr0c3_qb)=0 v(xa.xr0c4_q)={vdd} v(xa.xr0c4_qb)=0 v(xa.xr0c5_q)={vdd} v(xa.xr0c5_qb)=0 v(xa.xr0c6_q)={vdd} v(xa.xr0c6_qb)=0 v(xa.xr0c7_q)={vdd} v(xa.xr0c7_qb)=0
.ic v(xa.xr0c8_q)={vdd} v(xa.xr0c8_qb)=0 v(xa.xr0c9_q)={vdd} v(xa.xr0c9_qb)=0 v(xa.xr0c10_q)={vdd} v(xa.xr0c10_qb)=0 v(xa.xr0c11_q)={vdd} v(xa.xr0c11_qb)=0 v(xa.xr0c12_q)={vdd} v(xa.xr0c12_qb)=0 v(xa.xr0c13_q)={vdd} v(xa.xr0c13_qb)=0 v(xa.xr0c14_q)={vdd} v(xa.xr0c14_qb)=0 v(xa.xr0c15_q)={vdd} v(xa.xr0c15_qb)=0
.ic v(xa.xr1c0_q)={vdd} v(xa.xr1c0_qb)=0 v(xa.xr1c1_q)={vdd} v(xa.xr1c1_qb)=0 v(xa.xr1c2_q)={vdd} v(xa.xr1c2_qb)=0 v(xa.xr1c3_q)={vdd} v(xa.xr1c3_qb)=0 v(xa.xr1c4_q)={vdd} v(xa.xr1c4_qb)=0 v(xa.xr1c5_q)={vdd} v(xa.xr1c5_qb)=0 v(xa.xr1c6_q)={vdd} v(xa.xr1c6_qb)=0 v(xa.xr1c7_q)={vdd} v(xa.xr1c7_qb)=0
.ic v(xa.xr1c8_q)={vdd} v(xa.xr1c8_qb)=0 v(xa.xr1c9_q)={vdd} v(xa.xr1c9_qb)=0 v(xa.xr1c10_q)={vdd} v(xa.xr1c10_qb)=0 v(xa.xr1c11_q)={vdd} v(xa.xr1c11_qb)=0 v(xa.xr1c12_q)={vdd} v(xa.xr1c12_qb)=0 v(xa.xr1c13_q)={vdd} v(xa.xr1c13_qb)=0 v(xa.xr1c14_q)={vdd} v(xa.xr1c14_qb)=0 v(xa.xr1c15_q)={vdd} v(xa.xr1c15_qb)=0
.ic v(xa.xr2c0_q)={vdd} v(xa.xr2c0_qb)=0 v(xa.xr2c1_q)={vdd} v(xa.xr2c1_qb)=0 v(xa.xr2c2_q)={vdd} v(xa.xr2c2_qb)=0 v(xa.xr2c3_q)={vdd} v(xa.xr2c3_qb)=0 v(xa.xr2c4_q)={vdd} v(xa.xr2c4_qb)=0 v(xa.xr2c5_q)={vdd} v(xa.xr2c5_qb)=0 v(xa.xr2c6_q)={vdd} v(xa.xr2c6_qb)=0 v(xa.xr2c7_q)={vdd} v(xa.xr2c7_qb)=0
.ic v(xa.xr2c8_q)={vdd} v(xa.xr2c8_qb)=0 v(xa.xr2c9_q)={vdd} v(xa.xr2c9_qb)=0 v(xa.xr2c10_q)={vdd} v(xa.xr2c10_qb)=0 v(xa.xr2c11_q)={vdd} v(xa.xr2c11_qb)=0 v(xa.xr2c12_q)={vdd} v(xa.xr2c12_qb)=0 v(xa.xr2c13_q)={vdd} v(xa.xr2c13_qb)=0 v(xa.xr2c14_q)={vdd} v(xa.xr2c14_qb)=0 v(xa.xr2c15_q)={vdd} v(xa.xr2c15_qb)=0
.ic v(xa.xr3c0_q)={vdd} v(xa.xr3c0_qb)=0 v(xa.xr3c1_q)={vdd} v(xa.xr3c1_qb)=0 v(xa.xr3c2_q)={vdd} v(xa.xr3c2_qb)=0 v(xa.xr3c3_q)={vdd} v(xa.xr3c3_qb)=0 v(xa.xr3c4_q)={vdd} v(xa.xr3c4_qb)=0 v(xa.xr3c5_q)={vdd} v(xa.xr3c5_qb)=0 v(xa.xr3c6_q)={vdd} v(xa.xr3c6_qb)=0 v(xa.xr3c7_q)={vdd} v(xa.xr3c7_qb)=0
.ic v(xa.xr3c8_q)={vdd} v(xa.xr3c8_qb)=0 v(xa.xr3c9_q)={vdd} v(xa.xr3c9_qb)=0 v(xa.xr3c10_q)={vdd} v(xa.xr3c10_qb)=0 v(xa.xr3c11_q)={vdd} v(xa.xr3c11_qb)=0 v(xa.xr3c12_q)={vdd} v(xa.xr3c12_qb)=0 v(xa.xr3c13_q)={vdd} v(xa.xr3c13_qb)=0 v(xa.xr3c14_q)={vdd} v(xa.xr3c14_qb)=0 v(xa.xr3c15_q)={vdd} v(xa.xr3c15_qb)=0
.ic v(xa.xr4c0_q)={vdd} v(xa.xr4c0_qb)=0 v(xa.xr4c1_q)={vdd} v(xa.xr4c1_qb)=0 v(xa.xr4c2_q)={vdd} v(xa.xr4c2_qb)=0 v(xa.xr4c3_q)={vdd} v(xa.xr4c3_qb)=0 v(xa.xr4c4_q)={vdd} v(xa.xr4c4_qb)=0 v(xa.xr4c5_q)={vdd} v(xa.xr4c5_qb)=0 v(xa.xr4c6_q)={vdd} v(xa.xr4c6_qb)=0 v(xa.xr4c7_q)={vdd} v(xa.xr4c7_qb)=0
.ic v(xa.xr4c8_q)={vdd} v(xa.xr4c8_qb)=0 v(xa.xr4c9_q)={vdd} v(xa.xr4c9_qb)=0 v(xa.xr4c10_q)={vdd} v(xa.xr4c10_qb)=0 v(xa.xr4c11_q)={vdd} v(xa.xr4c11_qb)=0 v(xa.xr4c12_q)={vdd} v(xa.xr4c12_qb)=0 v(xa.xr4c13_q)={vdd} v(xa.xr4c13_qb)=0 v(xa.xr4c14_q)={vdd} v(xa.xr4c14_qb)=0 v(xa.xr4c15_q)={vdd} v(xa.xr4c15_qb)=0
.ic v(xa.xr5c0_q)={vdd} v(xa.xr5c0_qb)=0 v(xa.xr5c1_q)={vdd} v(xa.xr5c1_qb)=0 v(xa.xr5c2_q)={vdd} v(xa.xr5c2_qb)=0 v(xa.xr5c3_q)={vdd} v(xa.xr5c3_qb)=0 v(xa.xr5c4_q)={vdd} v(xa.xr5c4_qb)=0 v(xa.xr5c5_q)={vdd} v(xa.xr5c5_qb)=0 v(xa.xr5c6_q)={vdd} v(xa.xr5c6_qb)=0 v(xa.xr5c7_q)={vdd} v(xa.xr5c7_qb)=0
.ic v(xa.xr5c8_q)={vdd} v(xa.xr5c8_qb)=0 v(xa.xr5c9_q)={vdd} v(xa.xr5c9_qb)=0 v(xa.xr5c10_q)={vdd} v(xa.xr5c10_qb)=0 v(xa.xr5c11_q)={vdd} v(xa.xr5c11_qb)=0 v(xa.xr5c12_q)={vdd} v(xa.xr5c12_qb)=0 v(xa.xr5c13_q)={vdd} v(xa.xr5c13_qb)=0 v(xa.xr5c14_q)={vdd} v(xa.xr5c14_qb)=0 v(xa.xr5c15_q)={vdd} v(xa.xr5c15_qb)=0
.ic v(xa.xr6c0_q)={vdd} v(xa.xr6c0_qb)=0 v(xa.xr6c1_q)={vdd} v(xa.xr6c1_qb)=0 v(xa.xr6c2_q)={vdd} v(xa.xr6c2_qb)=0 v(xa.xr6c3_q)={vdd} v(xa.xr6c3_qb)=0 v(xa.xr6c4_q)={vdd} v(xa.xr6c4_qb)=0 v(xa.xr6c5_q)={vdd} v(xa.xr6c5_qb)=0 v(xa.xr6c6_q)={vdd} v(xa.xr6c6_qb)=0 v(xa.xr6c7_q)={vdd} v(xa.xr6c7_qb)=0
.ic v(xa.xr6c8_q)={vdd} v(xa.xr6c8_qb)=0 v(xa.xr6c9_q)={vdd} v(xa.xr6c9_qb)=0 v(xa.xr6c10_q)={vdd} v(xa.xr6c10_qb)=0 v(xa.xr6c11_q)={vdd} v(xa.xr6c11_qb)=0 v(xa.xr6c12_q)={vdd} v(xa.xr6c12_qb)=0 v(xa.xr6c13_q)={vdd} v(xa.xr6c13_qb)=0 v(xa.xr6c14_q)={vdd} v(xa.xr6c14_qb)=0 v(xa.xr6c15_q)={vdd} v(xa.xr6c15_qb)=0
.ic v(xa.xr7c0_q)={vdd} v(xa.xr7c0_qb)=0 v(xa.xr7c1_q)={vdd} v(xa.xr7c1_qb)=0 v(xa.xr7c2_q)={vdd} v(xa.xr7c2_qb)=0 v(xa.xr7c3_q)={vdd} v(xa.xr7c3_qb)=0 v(xa.xr7c4_q)={vdd} v(xa.xr7c4_qb)=0 v(xa.xr7c5_q)={vdd} v(xa.xr7c5_qb)=0 v(xa.xr7c6_q)={vdd} v(xa.xr7c6_qb)=0 v(xa.xr7c7_q)={vdd} v(xa.xr7c7_qb)=0
.ic v(xa.xr7c8_q)={vdd} v(xa.xr7c8_qb)=0 v(xa.xr7c9_q)={vdd} v(xa.xr7c9_qb)=0 v(xa.xr7c10_q)={vdd} v(xa.xr7c10_qb)=0 v(xa.xr7c11_q)={vdd} v(xa.xr7c11_qb)=0 v(xa.xr7c12_q)={vdd} v(xa.xr7c12_qb)=0 v(xa.xr7c13_q)={vdd} v(xa.xr7c13_qb)=0 v(xa.xr7c14_q)={vdd} v(xa.xr7c14_qb)=0 v(xa.xr7c15_q)={vdd} v(xa.xr7c15_qb)=0
.ic v(xa.xr8c0_q)={vdd} v(xa.xr8c0_qb)=0 v(xa.xr8c1_q)={vdd} v(xa.xr8c1_qb)=0 v(xa.xr8c2_q)={vdd} v(xa.xr8c2_qb)=0 v(xa.xr8c3_q)={vdd} v(xa.xr8c3_qb)=0 v(xa.xr8c4_q)={vdd} v(xa.xr8c4_qb)=0 v(xa.xr8c5_q)={vdd} v(xa.xr8c5_qb)=0 v(xa.xr8c6_q)={vdd} v(xa.xr8c6_qb)=0 v(xa.xr8c7_q)={vdd} v(xa.xr8c7_qb)=0
.ic v(xa.xr8c8_q)={vdd} v(xa.xr8c8_qb)=0 v(xa.xr8c9_q)={vdd} v(xa.xr8c9_qb)=0 v(xa.xr8c10_q)={vdd} v(xa.xr8c10_qb)=0 v(xa.xr8c11_q)={vdd} v(xa.xr8c11_qb)=0 v(xa.xr8c12_q)={vdd} v(xa.xr8c12_qb)=0 v(xa.xr8c13_q)={vdd} v(xa.xr8c13_qb)=0 v(xa.xr8c14_q)={vdd} v(xa.xr8c14_qb)=0 v(xa.xr8c15_q)={vdd} v(xa.xr8c15_qb)=0
.ic v(xa.xr9c0_q)={vdd} v(xa.xr9c0_qb)=0 v(xa.xr9c1_q)={vdd} v(xa.xr9c1_qb)=0 v(xa.xr9c2_q)={vdd} v(xa.xr9c2_qb)=0 v(xa.xr9c3_q)={vdd} v(xa.xr9c3_qb)=0 v(xa.xr9c4_q)={vdd} v(xa.xr9c4_qb)=0 v(xa.xr9c5_q)={vdd} v(xa.xr9c5_qb)=0 v(xa.xr9c6_q)={vdd} v(xa.xr9c6_qb)=0 v(xa.xr9c7_q)={vdd} v(xa.xr9c7_qb)=0
.ic v(xa.xr9c8_q)={vdd} v(xa.xr9c8_qb)=0 v(xa.xr9c9_q)={vdd} v(xa.xr9c9_qb)=0 v(xa.xr9c10_q)={vdd} v(xa.xr9c10_qb)=0 v(xa.xr9c11_q)={vdd} v(xa.xr9c11_qb)=0 v(xa.xr9c12_q)={vdd} v(xa.xr9c12_qb)=0 v(xa.xr9c13_q)={vdd} v(xa.xr9c13_qb)=0 v(xa.xr9c14_q)={vdd} v(xa.xr9c14_qb)=0 v(xa.xr9c15_q)={vdd} v(xa.xr9c15_qb)=0
.ic v(xa.xr10c0_q)={vdd} v(xa.xr10c0_qb)=0 v(xa.xr10c1_q)={vdd} v(xa.xr10c1_qb)=0 v(xa.xr10c2_q)={vdd} v(xa.xr10c2_qb)=0 v(xa.xr10c3_q)={vdd} v(xa.xr10c3_qb)=0 v(xa.xr10c4_q)={vdd} v(xa.xr10c4_qb)=0 v(xa.xr10c5_q)={vdd} v(xa.xr10c5_qb)=0 v(xa.xr10c6_q)={vdd} v(xa.xr10c6_qb)=0 v(xa.xr10c7_q)={vdd} v(xa.xr10c7_qb)=0
.ic v(xa.xr10c8_q)={vdd} v(xa.xr10c8_qb)=0 v(xa.xr10c9_q)={vdd} v(xa.xr10c9_qb)=0 v(xa.xr10c10_q)={vdd} v(xa.xr10c10_qb)=0 v(xa.xr10c11_q)={vdd} v(xa.xr10c11_qb)=0 v(xa.xr10c12_q)={vdd} v(xa.xr10c12_qb)=0 v(xa.xr10c13_q)={vdd} v(xa.xr10c13_qb)=0 v(xa.xr10c14_q)={vdd} v(xa.xr10c14_qb)=0 v(xa.xr10c15_q)={vdd} v(xa.xr10c15_qb)=0
.ic v(xa.xr11c0_q)={vdd} v(xa.xr11c0_qb)=0 v(xa.xr11c1_q)={vdd} v(xa.xr11c1_qb)=0 v(xa.xr11c2_q)={vdd} v(xa.xr11c2_qb)=0 v(xa.xr11c3_q)={vdd} v(xa.xr11c3_qb)=0 v(xa.xr11c4_q)={vdd} v(xa.xr11c4_qb)=0 v(xa.xr11c5_q)={vdd} v(xa.xr11c5_qb)=0 v(xa.xr11c6_q)={vdd} v(xa.xr11c6_qb)=0 v(xa.xr11c7_q)={vdd} v(xa.xr11c7_qb)=0
.ic v(xa.xr11c8_q)={vdd} v(xa.xr11c8_qb)=0 v(xa.xr11c9_q)={vdd} v(xa.xr11c9_qb)=0 v(xa.xr11c10_q)={vdd} v(xa.xr11c10_qb)=0 v(xa.xr11c11_q)={vdd} v(xa.xr11c11_qb)=0 v(xa.xr11c12_q)={vdd} v(xa.xr11c12_qb)=0 v(xa.xr11c13_q)={vdd} v(xa.xr11c13_qb)=0 v(xa.xr11c14_q)={vdd} v(xa.xr11c14_qb)=0 v(xa.xr11c15_q)={vdd} v(xa.xr11c15_qb)=0
.ic v(xa.xr12c0_q)={vdd} v(xa.xr12c0_qb)=0 v(xa.xr12c1_q)={vdd} v(xa.xr12c1_qb)=0 v(xa.xr12c2_q)={vdd} v(xa.xr12c2_qb)=0 v(xa.xr12c3_q)={vdd} v(xa.xr12c3_qb)=0 v(xa.xr12c4_q)={vdd} v(xa.xr12c4_qb)=0 v(xa.xr12c5_q)={vdd} v(xa.xr12c5_qb)=0 v(xa.xr12c6_q)={vdd} v(xa.xr12c6_qb)=0 v(xa.xr12c7_q)={vdd} v(xa.xr12c7_qb)=0
.ic v(xa.xr12c8_q)={vdd} v(xa.xr12c8_qb)=0 v(xa.xr12c9_q)={vdd} v(xa.xr12c9_qb)=0 v(xa.xr12c10_q)={vdd} v(xa.xr12c10_qb)=0 v(xa.xr12c11_q)={vdd} v(xa.xr12c11_qb)=0 v(xa.xr12c12_q)={vdd} v(xa.xr12c12_qb)=0 v(xa.xr12c13_q)={vdd} v(xa.xr12c13_qb)=0 v(xa.xr12c14_q)={vdd} v(xa.xr12c14_qb)=0 v(xa.xr12c15_q)={vdd} v(xa.xr12c15_qb)=0
.ic v(xa.xr13c0_q)={vdd} v(xa.xr13c0_qb)=0 v(xa.xr13c1_q)={vdd} v(xa.xr13c1_qb)=0 v(xa.xr13c2_q)={vdd} v(xa.xr13c2_qb)=0 v(xa.xr13c3_q)={vdd} v(xa.xr13c3_qb)=0 v(xa.xr13c4_q)={vdd} v(xa.xr13c4_qb)=0 v(xa.xr13c5_q)={vdd} v(xa.xr13c5_qb)=0 v(xa.xr13c6_q)={vdd} v(xa.xr13c6_qb)=0 v(xa.xr13c7_q)={vdd} v(xa.xr13c7_qb)=0
.ic v(xa.xr13c8_q)={vdd} v(xa.xr13c8_qb)=0 v(xa.xr13c9_q)={vdd} v(xa.xr13c9_qb)=0 v(xa.xr13c10_q)={vdd} v(xa.xr13c10_qb)=0 v(xa.xr13c11_q)={vdd} v(xa.xr13c11_qb)=0 v(xa.xr13c12_q)={vdd} v(xa.xr13c12_qb)=0 v(xa.xr13c13_q)={vdd} v(xa.xr13c13_qb)=0 v(xa.xr13c14_q)={vdd} v(xa.xr13c14_qb)=0 v(xa.xr13c15_q)={vdd} v(xa.xr13c15_qb)=0
.ic v(xa.xr14c0_q)={vdd} v(xa.xr14c0_qb)=0 v(xa.xr14c1_q)={vdd} v(xa.xr14c1_qb)=0 v(xa.xr14c2_q)={vdd} v(xa.xr14c2_qb)=0 v(xa.xr14c3_q)={vdd} v(xa.xr14c3_qb)=0 v(xa.xr14c4_q)={vdd} v(xa.xr14c4_qb)=0 v(xa.xr14c5_q)={vdd} v(xa.xr14c5_qb)=0 v(xa.xr14c6_q)={vdd} v(xa.xr14c6_qb)=0 v(xa.xr14c7_q)={vdd} v(xa.xr14c7_qb)=0
.ic v(xa.xr14c8_q)={vdd} v(xa.xr14c8_qb)=0 v(xa.xr14c9_q)={vdd} v(xa.xr14c9_qb)=0 v(xa.xr14c10_q)={vdd} v(xa.xr14c10_qb)=0 v(xa.xr14c11_q)={vdd} v(xa.xr14c11_qb)=0 v(xa.xr14c12_q)={vdd} v(xa.xr14c12_qb)=0 v(xa.xr14c13_q)={vdd} v(xa.xr14c13_qb)=0 v(xa.xr14c14_q)={vdd} v(xa.xr14c14_qb)=0 v(xa.xr14c15_q)={vdd} v(xa.xr14c15_qb)=0
.ic v(xa.xr15c0_q)=0 v(xa.xr15c0_qb)={vdd} v(xa.xr15c1_q)={vdd} v(xa.xr15c1_qb)=0 v(xa.xr15c2_q)={vdd} v(xa.xr15c2_qb)=0 v(xa.xr15c3_q)={vdd} v(xa.xr15c3_qb)=0 v(xa.xr15c4_q)={vdd} v(xa.xr15c4_qb)=0 v(xa.xr15c5_q)={vdd} v(xa.xr15c5_qb)=0 v(xa.xr15c6_q)={vdd} v(xa.xr15c6_qb)=0 v(xa.xr15c7_q)={vdd} v(xa.xr15c7_qb)=0
.ic v(xa.xr15c8_q)={vdd} v(xa.xr15c8_qb)=0 v(xa.xr15c9_q)={vdd} v(xa.xr15c9_qb)=0 v(xa.xr15c10_q)={vdd} v(xa.xr15c10_qb)=0 v(xa.xr15c11_q)={vdd} v(xa.xr15c11_qb)=0 v(xa.xr15c12_q)={vdd} v(xa.xr15c12_qb)=0 v(xa.xr15c13_q)={vdd} v(xa.xr15c13_qb)=0 v(xa.xr15c14_q)={vdd} v(xa.xr15c14_qb)=0 v(xa.xr15c15_q)={vdd} v(xa.xr15c15_qb)=0

* The word line ramps at 6 mV/ns at 1.2 V. A .dc sweep of this array needed gmin stepping at every
* point and ran for over 25 minutes, so the trip is taken from a slow ramp instead, which reads
* a few mV late and so errs towards less margin. The output step is coarse because ngspice
* shortens its own step through every flip, and a finer one only adds points on the ramp.
.tran 5n {ramp_start + 5n + ramp_time} uic

.control
set num_threads=1
save v(vdd) v(wl15) v(bl0) v(blb0) v(xa.xr15c0_q) v(xa.xr15c0_qb) v(xa.xr15c1_q) v(xa.xr15c1_qb) v(xa.xr15c2_q) v(xa.xr15c2_qb) v(xa.xr15c3_q) v(xa.xr15c3_qb) v(xa.xr15c4_q)
save v(xa.xr15c4_qb) v(xa.xr15c5_q) v(xa.xr15c5_qb) v(xa.xr15c6_q) v(xa.xr15c6_qb) v(xa.xr15c7_q) v(xa.xr15c7_qb) v(xa.xr15c8_q) v(xa.xr15c8_qb) v(xa.xr15c9_q) v(xa.xr15c9_qb) v(xa.xr15c10_q)
save v(xa.xr15c10_qb) v(xa.xr15c11_q) v(xa.xr15c11_qb) v(xa.xr15c12_q) v(xa.xr15c12_qb) v(xa.xr15c13_q) v(xa.xr15c13_qb) v(xa.xr15c14_q) v(xa.xr15c14_qb) v(xa.xr15c15_q) v(xa.xr15c15_qb)
run

* each written cell must still hold its old value as the ramp starts; a cell already in its
* new state there has not been written by the word line, and the sample prints no margin
let early = 0
let unread = 0
let q0_start = -1e30
let qb0_start = -1e30
meas tran q0_start find v(xa.xr15c0_q) at=$&ramp_start
meas tran qb0_start find v(xa.xr15c0_qb) at=$&ramp_start
let unread = unread + (q0_start eq -1e30) + (qb0_start eq -1e30)
let early = early + (q0_start gt qb0_start)
let q1_start = -1e30
let qb1_start = -1e30
meas tran q1_start find v(xa.xr15c1_q) at=$&ramp_start
meas tran qb1_start find v(xa.xr15c1_qb) at=$&ramp_start
let unread = unread + (q1_start eq -1e30) + (qb1_start eq -1e30)
let early = early + (q1_start lt qb1_start)
let q2_start = -1e30
let qb2_start = -1e30
meas tran q2_start find v(xa.xr15c2_q) at=$&ramp_start
meas tran qb2_start find v(xa.xr15c2_qb) at=$&ramp_start
let unread = unread + (q2_start eq -1e30) + (qb2_start eq -1e30)
let early = early + (q2_start lt qb2_start)
let q3_start = -1e30
let qb3_start = -1e30
meas tran q3_start find v(xa.xr15c3_q) at=$&ramp_start
meas tran qb3_start find v(xa.xr15c3_qb) at=$&ramp_start
let unread = unread + (q3_start eq -1e30) + (qb3_start eq -1e30)
let early = early + (q3_start lt qb3_start)
let q4_start = -1e30
let qb4_start = -1e30
meas tran q4_start find v(xa.xr15c4_q) at=$&ramp_start
meas tran qb4_start find v(xa.xr15c4_qb) at=$&ramp_start
let unread = unread + (q4_start eq -1e30) + (qb4_start eq -1e30)
let early = early + (q4_start lt qb4_start)
let q5_start = -1e30
let qb5_start = -1e30
meas tran q5_start find v(xa.xr15c5_q) at=$&ramp_start
meas tran qb5_start find v(xa.xr15c5_qb) at=$&ramp_start
let unread = unread + (q5_start eq -1e30) + (qb5_start eq -1e30)
let early = early + (q5_start lt qb5_start)
let q6_start = -1e30
let qb6_start = -1e30
meas tran q6_start find v(xa.xr15c6_q) at=$&ramp_start
meas tran qb6_start find v(xa.xr15c6_qb) at=$&ramp_start
let unread = unread + (q6_start eq -1e30) + (qb6_start eq -1e30)
let early = early + (q6_start lt qb6_start)
let q7_start = -1e30
let qb7_start = -1e30
meas tran q7_start find v(xa.xr15c7_q) at=$&ramp_start
meas tran qb7_start find v(xa.xr15c7_qb) at=$&ramp_start
let unread = unread + (q7_start eq -1e30) + (qb7_start eq -1e30)
let early = early + (q7_start lt qb7_start)
let q8_start = -1e30
let qb8_start = -1e30
meas tran q8_start find v(xa.xr15c8_q) at=$&ramp_start
meas tran qb8_start find v(xa.xr15c8_qb) at=$&ramp_start
let unread = unread + (q8_start eq -1e30) + (qb8_start eq -1e30)
let early = early + (q8_start lt qb8_start)
let q9_start = -1e30
let qb9_start = -1e30
meas tran q9_start find v(xa.xr15c9_q) at=$&ramp_start
meas tran qb9_start find v(xa.xr15c9_qb) at=$&ramp_start
let unread = unread + (q9_start eq -1e30) + (qb9_start eq -1e30)
let early = early + (q9_start lt qb9_start)
let q10_start = -1e30
let qb10_start = -1e30
meas tran q10_start find v(xa.xr15c10_q) at=$&ramp_start
meas tran qb10_start find v(xa.xr15c10_qb) at=$&ramp_start
let unread = unread + (q10_start eq -1e30) + (qb10_start eq -1e30)
let early = early + (q10_start lt qb10_start)
let q11_start = -1e30
let qb11_start = -1e30
meas tran q11_start find v(xa.xr15c11_q) at=$&ramp_start
meas tran qb11_start find v(xa.xr15c11_qb) at=$&ramp_start
let unread = unread + (q11_start eq -1e30) + (qb11_start eq -1e30)
let early = early + (q11_start lt qb11_start)
let q12_start = -1e30
let qb12_start = -1e30
meas tran q12_start find v(xa.xr15c12_q) at=$&ramp_start
meas tran qb12_start find v(xa.xr15c12_qb) at=$&ramp_start
let unread = unread + (q12_start eq -1e30) + (qb12_start eq -1e30)
let early = early + (q12_start lt qb12_start)
let q13_start = -1e30
let qb13_start = -1e30
meas tran q13_start find v(xa.xr15c13_q) at=$&ramp_start
meas tran qb13_start find v(xa.xr15c13_qb) at=$&ramp_start
let unread = unread + (q13_start eq -1e30) + (qb13_start eq -1e30)
let early = early + (q13_start lt qb13_start)
let q14_start = -1e30
let qb14_start = -1e30
meas tran q14_start find v(xa.xr15c14_q) at=$&ramp_start
meas tran qb14_start find v(xa.xr15c14_qb) at=$&ramp_start
let unread = unread + (q14_start eq -1e30) + (qb14_start eq -1e30)
let early = early + (q14_start lt qb14_start)
let q15_start = -1e30
let qb15_start = -1e30
meas tran q15_start find v(xa.xr15c15_q) at=$&ramp_start
meas tran qb15_start find v(xa.xr15c15_qb) at=$&ramp_start
let unread = unread + (q15_start eq -1e30) + (qb15_start eq -1e30)
let early = early + (q15_start lt qb15_start)

* and each must be in its new state at the ramp end, so that a cell that flips back is not
* taken as written
let unwritten = 0
let q0_end = -1e30
let qb0_end = -1e30
meas tran q0_end find v(xa.xr15c0_q) at=$&ramp_end
meas tran qb0_end find v(xa.xr15c0_qb) at=$&ramp_end
let unread = unread + (q0_end eq -1e30) + (qb0_end eq -1e30)
let unwritten = unwritten + (q0_end lt qb0_end)
let q1_end = -1e30
let qb1_end = -1e30
meas tran q1_end find v(xa.xr15c1_q) at=$&ramp_end
meas tran qb1_end find v(xa.xr15c1_qb) at=$&ramp_end
let unread = unread + (q1_end eq -1e30) + (qb1_end eq -1e30)
let unwritten = unwritten + (q1_end gt qb1_end)
let q2_end = -1e30
let qb2_end = -1e30
meas tran q2_end find v(xa.xr15c2_q) at=$&ramp_end
meas tran qb2_end find v(xa.xr15c2_qb) at=$&ramp_end
let unread = unread + (q2_end eq -1e30) + (qb2_end eq -1e30)
let unwritten = unwritten + (q2_end gt qb2_end)
let q3_end = -1e30
let qb3_end = -1e30
meas tran q3_end find v(xa.xr15c3_q) at=$&ramp_end
meas tran qb3_end find v(xa.xr15c3_qb) at=$&ramp_end
let unread = unread + (q3_end eq -1e30) + (qb3_end eq -1e30)
let unwritten = unwritten + (q3_end gt qb3_end)
let q4_end = -1e30
let qb4_end = -1e30
meas tran q4_end find v(xa.xr15c4_q) at=$&ramp_end
meas tran qb4_end find v(xa.xr15c4_qb) at=$&ramp_end
let unread = unread + (q4_end eq -1e30) + (qb4_end eq -1e30)
let unwritten = unwritten + (q4_end gt qb4_end)
let q5_end = -1e30
let qb5_end = -1e30
meas tran q5_end find v(xa.xr15c5_q) at=$&ramp_end
meas tran qb5_end find v(xa.xr15c5_qb) at=$&ramp_end
let unread = unread + (q5_end eq -1e30) + (qb5_end eq -1e30)
let unwritten = unwritten + (q5_end gt qb5_end)
let q6_end = -1e30
let qb6_end = -1e30
meas tran q6_end find v(xa.xr15c6_q) at=$&ramp_end
meas tran qb6_end find v(xa.xr15c6_qb) at=$&ramp_end
let unread = unread + (q6_end eq -1e30) + (qb6_end eq -1e30)
let unwritten = unwritten + (q6_end gt qb6_end)
let q7_end = -1e30
let qb7_end = -1e30
meas tran q7_end find v(xa.xr15c7_q) at=$&ramp_end
meas tran qb7_end find v(xa.xr15c7_qb) at=$&ramp_end
let unread = unread + (q7_end eq -1e30) + (qb7_end eq -1e30)
let unwritten = unwritten + (q7_end gt qb7_end)
let q8_end = -1e30
let qb8_end = -1e30
meas tran q8_end find v(xa.xr15c8_q) at=$&ramp_end
meas tran qb8_end find v(xa.xr15c8_qb) at=$&ramp_end
let unread = unread + (q8_end eq -1e30) + (qb8_end eq -1e30)
let unwritten = unwritten + (q8_end gt qb8_end)
let q9_end = -1e30
let qb9_end = -1e30
meas tran q9_end find v(xa.xr15c9_q) at=$&ramp_end
meas tran qb9_end find v(xa.xr15c9_qb) at=$&ramp_end
let unread = unread + (q9_end eq -1e30) + (qb9_end eq -1e30)
let unwritten = unwritten + (q9_end gt qb9_end)
let q10_end = -1e30
let qb10_end = -1e30
meas tran q10_end find v(xa.xr15c10_q) at=$&ramp_end
meas tran qb10_end find v(xa.xr15c10_qb) at=$&ramp_end
let unread = unread + (q10_end eq -1e30) + (qb10_end eq -1e30)
let unwritten = unwritten + (q10_end gt qb10_end)
let q11_end = -1e30
let qb11_end = -1e30
meas tran q11_end find v(xa.xr15c11_q) at=$&ramp_end
meas tran qb11_end find v(xa.xr15c11_qb) at=$&ramp_end
let unread = unread + (q11_end eq -1e30) + (qb11_end eq -1e30)
let unwritten = unwritten + (q11_end gt qb11_end)
let q12_end = -1e30
let qb12_end = -1e30
meas tran q12_end find v(xa.xr15c12_q) at=$&ramp_end
meas tran qb12_end find v(xa.xr15c12_qb) at=$&ramp_end
let unread = unread + (q12_end eq -1e30) + (qb12_end eq -1e30)
let unwritten = unwritten + (q12_end gt qb12_end)
let q13_end = -1e30
let qb13_end = -1e30
meas tran q13_end find v(xa.xr15c13_q) at=$&ramp_end
meas tran qb13_end find v(xa.xr15c13_qb) at=$&ramp_end
let unread = unread + (q13_end eq -1e30) + (qb13_end eq -1e30)
let unwritten = unwritten + (q13_end gt qb13_end)
let q14_end = -1e30
let qb14_end = -1e30
meas tran q14_end find v(xa.xr15c14_q) at=$&ramp_end
meas tran qb14_end find v(xa.xr15c14_qb) at=$&ramp_end
let unread = unread + (q14_end eq -1e30) + (qb14_end eq -1e30)
let unwritten = unwritten + (q14_end gt qb14_end)
let q15_end = -1e30
let qb15_end = -1e30
meas tran q15_end find v(xa.xr15c15_q) at=$&ramp_end
meas tran qb15_end find v(xa.xr15c15_qb) at=$&ramp_end
let unread = unread + (q15_end eq -1e30) + (qb15_end eq -1e30)
let unwritten = unwritten + (q15_end gt qb15_end)

* flip of each written cell, where its nodes cross after the ramp starts
* a failed meas keeps its old value, so each starts past the ramp end and a cell that never
* flips leaves the figure unprinted
let flip0 = 2*ramp_end
let flip1 = 2*ramp_end
let flip2 = 2*ramp_end
let flip3 = 2*ramp_end
let flip4 = 2*ramp_end
let flip5 = 2*ramp_end
let flip6 = 2*ramp_end
let flip7 = 2*ramp_end
let flip8 = 2*ramp_end
let flip9 = 2*ramp_end
let flip10 = 2*ramp_end
let flip11 = 2*ramp_end
let flip12 = 2*ramp_end
let flip13 = 2*ramp_end
let flip14 = 2*ramp_end
let flip15 = 2*ramp_end
meas tran flip0 when v(xa.xr15c0_q)=v(xa.xr15c0_qb) cross=1 td=$&ramp_start
meas tran flip1 when v(xa.xr15c1_q)=v(xa.xr15c1_qb) cross=1 td=$&ramp_start
meas tran flip2 when v(xa.xr15c2_q)=v(xa.xr15c2_qb) cross=1 td=$&ramp_start
meas tran flip3 when v(xa.xr15c3_q)=v(xa.xr15c3_qb) cross=1 td=$&ramp_start
meas tran flip4 when v(xa.xr15c4_q)=v(xa.xr15c4_qb) cross=1 td=$&ramp_start
meas tran flip5 when v(xa.xr15c5_q)=v(xa.xr15c5_qb) cross=1 td=$&ramp_start
meas tran flip6 when v(xa.xr15c6_q)=v(xa.xr15c6_qb) cross=1 td=$&ramp_start
meas tran flip7 when v(xa.xr15c7_q)=v(xa.xr15c7_qb) cross=1 td=$&ramp_start
meas tran flip8 when v(xa.xr15c8_q)=v(xa.xr15c8_qb) cross=1 td=$&ramp_start
meas tran flip9 when v(xa.xr15c9_q)=v(xa.xr15c9_qb) cross=1 td=$&ramp_start
meas tran flip10 when v(xa.xr15c10_q)=v(xa.xr15c10_qb) cross=1 td=$&ramp_start
meas tran flip11 when v(xa.xr15c11_q)=v(xa.xr15c11_qb) cross=1 td=$&ramp_start
meas tran flip12 when v(xa.xr15c12_q)=v(xa.xr15c12_qb) cross=1 td=$&ramp_start
meas tran flip13 when v(xa.xr15c13_q)=v(xa.xr15c13_qb) cross=1 td=$&ramp_start
meas tran flip14 when v(xa.xr15c14_q)=v(xa.xr15c14_qb) cross=1 td=$&ramp_start
meas tran flip15 when v(xa.xr15c15_q)=v(xa.xr15c15_qb) cross=1 td=$&ramp_start
compose flips values $&flip0 $&flip1 $&flip2 $&flip3 $&flip4 $&flip5 $&flip6 $&flip7 $&flip8 $&flip9 $&flip10 $&flip11 $&flip12 $&flip13 $&flip14 $&flip15
let worst = vecmax(flips)
if unread gt 0
  echo "a written cell's state at the ramp start or end was not measured"
end
if early gt 0
  echo "a written cell was in its new state before the word line rose"
end
if unwritten gt 0
  echo "a written cell was back in its old state at the ramp end"
end
if worst ge ramp_end
  echo "a written cell did not flip"
end
let faults = unread + early + unwritten
if faults eq 0
  if worst lt ramp_end
    let wl_trip = -1e30
    meas tran wl_trip find v(wl15) at=$&worst
    if wl_trip gt -1e30
      let margin = (v(vdd)[0] - wl_trip) * 1000
      echo "margin_mv = $&margin"
    end
  end
end

* bitline of column 0 against the 15 buffers, before WL rises
let blb0_before = -1
meas tran blb0_before find v(blb0) at=$&ramp_start
if blb0_before ge 0
  let low_line = blb0_before * 1000
  echo "low_line_mv = $&low_line"
end
.endc
.end
