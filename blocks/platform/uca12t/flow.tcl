# Place and route a test block of blocks/ on the uca12t platform (plain OpenROAD, no ORFS make).
# Run in the run folder by ucellaudit.signoff.block.route_block, which sets the environment:
#   TECH_LEF SC_LEF LIB_FILES VERILOG_FILES DESIGN_NAME PLATFORM_DIR OR_SEED
#   PLACE_SITE SITE_WIDTH TRACK_PITCH ROW_HEIGHT RAIL_WIDTH TAP_PITCH_MAX TAP_CELL_NAME FILL_CELLS
# Writes <design>.def/.odb, <design>.pwr.v (with power pins, for LVS), route_drc.rpt, figures.txt.
set design $::env(DESIGN_NAME)
set platform $::env(PLATFORM_DIR)

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach lib $::env(LIB_FILES) { read_liberty $lib }
read_verilog $::env(VERILOG_FILES)
link_design $design

# Core at 25 % utilisation, one row height of margin on every side for the IO pins.
set margin $::env(ROW_HEIGHT)
initialize_floorplan -utilization 25 -aspect_ratio 1 -core_space $margin -site $::env(PLACE_SITE)
source $platform/make_tracks.tcl
source $platform/tapcell.tcl
place_pins -hor_layers met3 -ver_layers met2
source $platform/pdn.tcl

global_placement -density 0.6
detailed_placement
filler_placement $::env(FILL_CELLS)
global_connect    ;# power pins of the fillers placed after pdn.tcl
check_placement

set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc route_drc.rpt -or_seed $::env(OR_SEED) -verbose 0

write_def $design.def
write_db $design.odb
write_verilog -include_pwr_gnd $design.pwr.v

# Figures for the report: one "name value" line each.
set block [ord::get_db_block]
set counts [dict create taps 0 fillers 0 logic 0]
foreach inst [$block getInsts] {
  set type [[$inst getMaster] getType]
  if {$type == "CORE_WELLTAP"} { dict incr counts taps } elseif {$type == "CORE_SPACER"} { dict incr counts fillers } else { dict incr counts logic }
}
set figures [open figures.txt w]
puts $figures "rows [llength [$block getRows]]"
dict for {name value} $counts { puts $figures "$name $value" }
puts $figures "drt_violations [detailed_route_num_drvs]"
# Areas in whole um^2: the core (the rows) and the logic cells in it.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
puts $figures "core_area_um2 [expr {round(double([$core dx]) * [$core dy] / $dbu / $dbu)}]"
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] == "CORE"} { set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight]}] }
}
puts $figures "logic_area_um2 [expr {round($logic_area / $dbu / $dbu)}]"
close $figures
