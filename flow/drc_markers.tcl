# DRC markers that the detailed router left in the final database (ODB_FILE)

read_db $::env(ODB_FILE)

set categories [[ord::get_db_block] getMarkerCategories]
if {[llength $categories] == 0} {
  puts "no marker categories in $::env(ODB_FILE)"
  exit 1
}

# getMarkerCount includes the subcategories. Note that getAllMarkers hands Tcl a set pointer,
# which llength counts as one marker.
foreach category $categories {
  puts "drc_markers [$category getName] = [$category getMarkerCount]"
}
