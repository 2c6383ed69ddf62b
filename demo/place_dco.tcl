set block [ord::get_db_block]

# ring order along the row, folded so that every hop spans at most two stages
set names {dco_bias dco_0 dco_6 dco_1 dco_5 dco_2 dco_4 dco_3}
set insts {}
set width 0
foreach name $names {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    utl::error FLW 911 "no $name in the design"
  }
  lappend insts $inst
  incr width [[$inst getMaster] getWidth]
}

# ROW
set row_orient [dict create]
foreach row [$block getRows] {
  dict set row_orient [lindex [$row getOrigin] 1] [$row getOrient]
  set site_width [[$row getSite] getWidth]
}
set row_ys [lsort -integer [dict keys $row_orient]]
set dco_y [lindex $row_ys [expr {[llength $row_ys] / 2 + 3}]]
set core [$block getCoreArea]
set spare [expr {[$core dx] - $width}]
if { $spare < 0 } {
  utl::error FLW 912 "the DCO row needs $width dbu, the core has [$core dx]"
}

# PLACEMENT
set x [expr {[$core xMin] + ($spare / 2 / $site_width) * $site_width}]
foreach inst $insts {
  $inst setOrient [dict get $row_orient $dco_y]
  $inst setLocation $x $dco_y
  $inst setPlacementStatus FIRM
  incr x [[$inst getMaster] getWidth]
}
utl::info FLW 913 "placed the DCO in one row at y [ord::dbu_to_microns $dco_y] um,\
 [ord::dbu_to_microns $width] um wide"
