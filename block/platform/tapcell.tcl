# Taps at both ends of every row and at most TAP_SPACING apart, centre to centre, at any
# core width. We place them ourselves because tapcell -distance left 43.2 um in one row.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL)]
if { $master == "NULL" } {
  utl::error FLW 1 "tapcell: no master $::env(TAP_CELL)"
}
set limit [expr { round($::env(TAP_SPACING) * [$block getDbUnitsPerMicron]) }]
set count 0
foreach row [$block getRows] {
  set width [[$row getSite] getWidth]
  set sites [$row getSiteCount]
  set step [expr { $limit / $width }]
  if { $step < [$master getWidth] / $width } {
    utl::error FLW 2 "tapcell: $::env(TAP_SPACING) um is narrower than the tap"
  }
  lassign [$row getOrigin] x y

  set columns {}
  for { set column 0 } { $column < $sites - [$master getWidth] / $width } { incr column $step } {
    lappend columns $column
  }
  lappend columns [expr { $sites - [$master getWidth] / $width }]

  foreach column $columns {
    set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$column"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x + $column * $width }] $y
    $inst setPlacementStatus FIRM
    incr count
  }
}
puts "tapcell: $count taps in [llength [$block getRows]] rows"
