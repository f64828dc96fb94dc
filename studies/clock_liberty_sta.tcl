# Clock generator path timing in OpenSTA

# Read the run's settings
source $::env(CLOCK_STA_SETTINGS)
foreach name {top tech_lef cell_lef liberty database rules reports loads path_pins path_end disabled wires} {
  if {![info exists $name]} {
    error "the settings file $::env(CLOCK_STA_SETTINGS) does not set $name"
  }
}
file mkdir $reports

# Read the kit and the routed block
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_db $database
set block [ord::get_db_block]
if {[$block getName] ne $top} {
  error "$database holds [$block getName], not $top"
}
set_cmd_units -time ps -capacitance fF

# Write the Liberty conditions and the routed cells
set libraries [get_libs *]
if {[llength $libraries] != 1} {
  error "expected one Liberty library, found [llength $libraries]"
}
set library [lindex $libraries 0]
set conditions [$library default_operating_conditions]
set stream [open $reports/design.txt w]
puts $stream "liberty [$library name] voltage [$conditions voltage] temperature [$conditions temperature]"
foreach instance [$block getInsts] {
  puts $stream "instance [$instance getName] [[$instance getMaster] getName]"
}
close $stream
sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end

# Rename every net that shares its name with an instance until the SPEF is read back.
# OpenSTA's SPEF reader takes name:node as an instance pin whenever such an instance exists, so the
# internal nodes of these nets would be dropped.
set renamed {}
foreach net [$block getNets] {
  set name [$net getName]
  if {[$block findInst $name] ne "NULL"} {
    set temporary "${name}_net"
    if {[$block findNet $temporary] ne "NULL"} {
      error "cannot rename net $name, because $temporary exists"
    }
    $net rename $temporary
    lappend renamed $net $name
  }
}
puts "clock sta: renamed [expr {[llength $renamed] / 2}] nets for the SPEF"

# Extract the routed wiring and annotate it
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $reports/$top.spef
read_spef $reports/$top.spef
foreach {net name} $renamed {
  $net rename $name
}
sta::redirect_file_begin $reports/annotation.rpt
report_parasitic_annotation -report_unannotated
sta::redirect_file_end

# Load the outputs as the testbench does
foreach {port load} $loads {
  set_load -pin_load $load [get_ports $port]
}

# Open the loops of the block outside the path, and keep the path's side inputs out of its slews
foreach {instance pin} $disabled {
  set_disable_timing -from $pin [get_cells $instance]
}
sta::redirect_file_begin $reports/disabled.rpt
report_disabled_edges
sta::redirect_file_end

# Write the wire capacitance of every net on the path
set stream [open $reports/wires.txt w]
foreach name $wires {
  puts $stream "wire $name [[get_nets $name] wire_capacitance [sta::cmd_scene] max]"
}
close $stream

# Report the path with its first pin falling and then rising
set through {}
foreach pin [lrange $path_pins 1 end] {
  lappend through -through [get_pins $pin]
}
foreach {name first last} {fall fall rise rise rise fall} {
  report_checks -unconstrained -${first}_through [get_pins [lindex $path_pins 0]] {*}$through \
    -${last}_to [get_ports $path_end] -fields {input_pin slew cap} -format full -digits 2 > $reports/$name.rpt
}
puts "clock sta: wrote $reports/fall.rpt and $reports/rise.rpt"
