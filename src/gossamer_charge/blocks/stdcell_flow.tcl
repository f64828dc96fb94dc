# Standard-cell place and route on sky130_fd_sc_hd

# Read the run's settings
source $::env(STDCELL_SETTINGS)
foreach name {top verilog results tech_lef cell_lef liberty utilization aspect core_space seed threads
              strap_pitch strap_width} {
  if {![info exists $name]} {
    error "the settings file $::env(STDCELL_SETTINGS) does not set $name"
  }
}
set_thread_count $threads
file mkdir $results

# Read the kit and the netlist
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $verilog
link_design $top

# Lay out the rows
initialize_floorplan -site unithd -utilization [expr {100.0 * $utilization}] -aspect_ratio $aspect -core_space $core_space

# Add the routing tracks of the kit
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Place well taps
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# Tie every supply pin to VDD or VSS
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Build the power grid, with its met4 straps as the block's supply pins
set core [ord::get_core_area]
set core_width [expr {[lindex $core 2] - [lindex $core 0]}]
if {$core_width < $strap_pitch} {
  # A core narrower than one pitch still gets one strap of each net, at a quarter and three quarters of its width
  set strap_pitch $core_width
}
set strap_offset [expr {$strap_pitch / 4.0}]
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset \
  -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Place the cells roughly, then the signal ports on the edges nearest to them
set density [expr {min(0.9, $utilization + 0.1)}]
global_placement -density $density -skip_io
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2

# Place the cells, with no change to the netlist
global_placement -density $density
detailed_placement
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose

# Route the signals on met1 to met3
set_routing_layers -signal met1-met3
set_global_routing_layer_adjustment met1-met3 0.2
set_global_routing_random -seed $seed
global_route -guide_file $results/route.guide -congestion_report_file $results/congestion.rpt
set drc_report $results/route_drc.rpt
file delete -force $drc_report
detailed_route -output_drc $drc_report -droute_end_iter 64 -or_seed $seed -verbose 1

# Refuse a layout that the router left with violations
set violations 0
if {[file exists $drc_report]} {
  set stream [open $drc_report]
  foreach line [split [read $stream] "\n"] {
    if {[string match "violation type*" [string trim $line]]} {
      incr violations
    }
  }
  close $stream
}
if {$violations > 0} {
  error "detailed routing of $top ends with $violations violations, listed in $drc_report"
}
puts "stdcell flow: detailed routing of $top ends with no violations"

# Report antenna ratios for the record
check_antennas -report_file $results/antenna.rpt

# Write the views
write_def $results/$top.def
write_verilog $results/$top.v
write_abstract_lef $results/$top.lef
write_db $results/$top.odb
puts "stdcell flow: wrote $results/$top.def"
