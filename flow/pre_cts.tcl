# The kept clock buffer drives every capture latch itself, as in the simulated netlist, and the
# tree builder would otherwise follow CLK through the start gate into the kept chain. No net gets
# a tree.
set nets {}
foreach net [[ord::get_db_block] getNets] {
  if {![$net isSpecial]} {
    lappend nets [$net getName]
  }
}
set_cts_config -skip_nets $nets
source [file join [file dirname [info script]] padding.tcl]
