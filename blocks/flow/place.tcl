# Fixed placement

set block [ord::get_db_block]
set dbu [$block getDefUnits]

# Rows from the bottom up
set rows {}
foreach row [$block getRows] {
    lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]
if {[llength $rows] != [llength $plan]} {
    error "the floorplan has [llength $rows] rows and the placement [llength $plan]"
}

foreach entry $rows cells $plan {
    set row [lindex $entry 1]
    lassign [$row getOrigin] x y
    set orient [$row getOrient]
    foreach cell $cells {
        lassign $cell name master site
        place_inst -name $name -location [list [expr {double($x) / $dbu + $site * $site_um}] [expr {double($y) / $dbu}]] \
            -orientation $orient -status FIRM
    }
}
check_placement -verbose
