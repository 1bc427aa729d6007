# The replica chains and the gates that time the pulses carry dont_touch from the RTL. Their nets are
# kept too, because a buffer on any of them would move a pulse edge away from the transistor benches'.
set cells 0
set stages 0
set nets {}
foreach inst [[ord::get_db_block] getInsts] {
  set stage [string match *_stage*inverter [$inst getName]]
  if {![$inst isDoNotTouch]} {
    if {$stage} {
      error "keep.tcl: chain stage [$inst getName] is not kept"
    }
    continue
  }
  incr cells
  incr stages $stage
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}} {
      lappend nets $net
    }
  }
}
if {$stages == 0} {
  error "keep.tcl: no chain stage found"
}

set nets [lsort -unique $nets]
foreach net $nets {
  $net setDoNotTouch 1
}
puts "keep.tcl: $cells cells, $stages of them chain stages, and [llength $nets] nets kept"
