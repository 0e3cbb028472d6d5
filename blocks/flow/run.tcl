# Block flow

set design_dir $::env(BLOCK_DIR)
set build $::env(BLOCK_BUILD)
set kit $::env(PDK_ROOT)/ihp-sg13g2
set tech_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef views/lef/tilco_site.lef
set cell_lefs $::env(BLOCK_LEFS)
set liberty $::env(BLOCK_LIB)
set tracks $::env(BLOCK_TRACKS)

# Site and row of the template
source common/row.tcl
set template [row::read]
set site_um [row::get $template site]
set row_um [row::get $template row]

source $design_dir/config.tcl
file mkdir $build

foreach step {floorplan place pdn pins route pin_report finish} {
    puts "== step $step"
    set start [clock milliseconds]
    source blocks/flow/$step.tcl
    puts [format "== step %s: %.1f s" $step [expr {([clock milliseconds] - $start) / 1000.0}]]
}
