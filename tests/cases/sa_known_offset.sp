sa_known_offset: sa_offset on the nominal models with a source in series with one amplifier gate
* The test fills in the kit's path, the supply and the amplifier with its source, and appends the
* body of benches/sa_offset.sp.

.lib "$pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.param vdd = $vdd

.include "$root/spice/hl_bitcell.sp"
.include "$root/spice/hl_precharge.sp"
.include "$root/spice/hl_write_driver.sp"
.include "$root/spice/hl_dout_latch.sp"
.include "$amplifier"
