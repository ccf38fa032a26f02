# ----------------------------------------------------------------------------
# route.tcl  Places, routes and extracts a structural block in hs rows
# ----------------------------------------------------------------------------

foreach name {FLOW_HOME DESIGN NETLIST CELL_LEFS OUT_DIR DIE_AREA CORE_AREA PLACE_DENSITY
              TAP_CELL_NAME FILL_CELLS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "route.tcl: $name is not set"
        exit 1
    }
}

set platform $::env(FLOW_HOME)/platforms/sky130hs
set out      $::env(OUT_DIR)
set design   $::env(DESIGN)
set density  $::env(PLACE_DENSITY)
file mkdir $out

# platform scripts read these
set ::env(MIN_ROUTING_LAYER)     met1
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(MAX_ROUTING_LAYER)     met5

# ----------------------------------------------------------------------------
# libraries and netlist
# ----------------------------------------------------------------------------

read_lef $platform/lef/sky130_fd_sc_hs.tlef
read_lef $platform/lef/sky130_fd_sc_hs_merged.lef
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_verilog $::env(NETLIST)
link_design $design

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site unit
source $platform/make_tracks.tcl
source $platform/tapcell.tcl
source $platform/pdn.tcl
pdngen

# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------

# Placement is driven by wirelength only until the su130 Liberty exists.
global_placement -density $density -skip_io
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $::env(FILL_CELLS)
check_placement -verbose

# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------

source $platform/fastroute.tcl
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    puts stderr "route.tcl: $violations routing violations remain, see $out/route_drc.rpt"
    exit 1
}

# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------

write_db  $out/$design.odb
write_def $out/$design.def

# the netlist that the timing run reads, without tap and fill
write_verilog -remove_cells [concat $::env(TAP_CELL_NAME) $::env(FILL_CELLS)] \
    $out/${design}_routed.v

# routed wires with the platform's own extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$design.spef
puts "route.tcl: $design has [llength [get_cells *]] instances"
