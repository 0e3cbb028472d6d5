# Floorplan on tilco_site

read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $verilog
link_design $design
read_sdc $sdc

# Size the core to the rows that the fixed placement fills
source layout/pin_access.tcl
source blocks/flow/rows.tcl
set widths [rows::widths $cell_lefs [expr {round($site_um * 1000)}]]
set plan [rows::fill [rows::instances $verilog] $widths $row_sites]
set margin_x [expr {$margin_sites * $site_um}]
set margin_y [expr {$margin_rows * $row_um}]
set core_width [expr {$row_sites * $site_um}]
set core_height [expr {[llength $plan] * $row_um}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
puts [format "core %.2f by %.2f um in %d rows, die %.2f by %.2f um" \
    $core_width $core_height [llength $plan] $die_width $die_height]

initialize_floorplan -site tilco_site \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
source $tracks
