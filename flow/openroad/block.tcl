# Block flow for damask rows

proc setting {name} {
  if {![info exists ::env($name)]} {
    puts stderr "block: $name is not set"
    exit 1
  }
  return $::env($name)
}

proc step {text} {
  puts "block: $text"
}

set block [setting BLOCK]
set out [setting OUT]
set threads [setting THREADS]
set tap_distance [setting TAP_DISTANCE]
if {![string is double -strict $tap_distance] || $tap_distance <= 0} {
  puts stderr "block: TAP_DISTANCE '$tap_distance' is no positive distance in um"
  exit 1
}
source block/$block/settings.tcl
file mkdir $out
set_thread_count $threads

# Read the kit and the library
step "reading LEF, Liberty and $block.v"
read_lef [setting TECH_LEF]
read_lef [setting CELL_LEF]
read_liberty [setting LIBERTY]
read_verilog [setting NETLIST]
link_design $block

# Floorplan on damask rows
# The core starts on whole sites and whole Metal1 tracks, so the cells'
# Metal2 and Metal1 tracks line up with the block's.
step "floorplan"
lassign $core_space bottom top left right
set core_width [expr {$core_sites * 0.48}]
set core_height [expr {$core_rows * 5.04}]
initialize_floorplan -site damask_site -core_area [list $left $bottom [expr {$left + $core_width}] [expr {$bottom + $core_height}]] \
  -die_area [list 0 0 [expr {$left + $core_width + $right}] [expr {$bottom + $core_height + $top}]]
set core [ord::get_core_area]
set core_x [lindex $core 0]
set core_y [lindex $core 1]
make_tracks Metal1 -x_offset [expr {fmod($core_x + 0.24, 0.48)}] -x_pitch 0.48 -y_offset [expr {fmod($core_y + 0.21, 0.42)}] -y_pitch 0.42
make_tracks Metal2 -x_offset [expr {fmod($core_x + 0.24, 0.48)}] -x_pitch 0.48 -y_offset [expr {fmod($core_y + 0.21, 0.42)}] -y_pitch 0.42
make_tracks Metal3 -x_offset [expr {fmod($core_x + 0.24, 0.48)}] -x_pitch 0.48 -y_offset [expr {fmod($core_y + 0.21, 0.42)}] -y_pitch 0.42
make_tracks Metal4 -x_offset [expr {fmod($core_x + 0.24, 0.48)}] -x_pitch 0.48 -y_offset [expr {fmod($core_y + 0.21, 0.42)}] -y_pitch 0.42
make_tracks Metal5 -x_offset [expr {fmod($core_x + 0.24, 0.48)}] -x_pitch 0.48 -y_offset [expr {fmod($core_y + 0.21, 0.42)}] -y_pitch 0.42

# Place taps and end caps
step "taps every $tap_distance um"
tapcell -tapcell_master damask_tap_1 -endcap_master damask_tap_1 -distance $tap_distance


# Place the instances that the block's settings fix by row and site
foreach {name row site} $placements {
  set orient [expr {$row % 2 ? "MX" : "R0"}]
  set x [expr {$core_x + $site * 0.48}]
  set y [expr {$core_y + $row * 5.04}]
  step "placing $name in row $row at site $site"
  place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}

# Keep each region's instances inside its rows
if {[info exists regions]} {
  set design [ord::get_db_block]
  set units [$design getDbUnitsPerMicron]
  set core_box [$design getCoreArea]
  foreach {name first last patterns} $regions {
    set region [odb::dbRegion_create $design $name]
    $region setRegionType INCLUSIVE
    odb::dbBox_create $region [$core_box xMin] [expr {round(($core_y + $first * 5.04) * $units)}] \
      [$core_box xMax] [expr {round(($core_y + ($last + 1) * 5.04) * $units)}]
    set group [odb::dbGroup_create $region $name]
    set members 0
    foreach inst [$design getInsts] {
      foreach pattern $patterns {
        if {[string match $pattern [$inst getName]]} {
          $group addInst $inst
          incr members
          break
        }
      }
    }
    step "region $name over rows $first to $last holds $members instances"
    if {$members == 0} {
      puts stderr "block: region $name matches no instance"
      exit 1
    }
  }
}

# Build the power grid on the rails
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.20 -pitch $strap_pitch -offset 2.4 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Place pins and cells
step "pins and placement"
place_pins -hor_layers Metal3 -ver_layers Metal2
set movable [llength [lsearch -all -not -inline [lmap inst [[ord::get_db_block] getInsts] {$inst isFixed}] 1]]
if {$movable > 0} {
  global_placement -density $density -skip_nesterov_place
  detailed_placement
} else {
  step "every instance is fixed by the settings, so placement is left out"
}

# Fill every gap so that the rows' well, implant and thick-oxide bands run unbroken
filler_placement {damask_fill_4 damask_fill_2 damask_fill_1}
check_placement -verbose

# Route
# Route the nets that the settings group as the block's clocks, which the
# global router keeps to the group's own layers
step "routing on $threads threads"
if {[info exists grouped_pins]} {
  create_clock -name grouped -period 20 [get_pins $grouped_pins]
  set_routing_layers -signal Metal2-Metal4 -clock $group_layers
  step "routing the nets of [join $grouped_pins {, }] as a group on $group_layers"
} else {
  set_routing_layers -signal Metal2-Metal4
}
global_route
detailed_route -output_drc $out/route_drc.rpt -or_seed 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  puts stderr "block: detailed routing left $violations violations, see $out/route_drc.rpt"
  exit 1
}

# Write the routed block
step "writing $out/$block.odb and $out/$block.def"
write_db $out/$block.odb
write_def $out/$block.def
report_design_area

# Extract the routed nets
# Coupling under OpenRCX's default threshold of 0.1 fF is grounded.
step "extracting parasitics with OpenRCX"
extract_parasitics -ext_model_file [setting RCX_RULES]
write_spef $out/$block.spef
read_spef $out/$block.spef

# Report each signal net's capacitance
set report [open $out/net_capacitance.txt w]
puts $report [format "%-16s %10s %10s %10s" net pins_fF wire_fF total_fF]
set design [ord::get_db_block]
foreach net [lsort [lmap object [get_nets *] {get_full_name $object}]] {
  if {[[$design findNet $net] getSigType] in {POWER GROUND}} {
    continue
  }
  sta::redirect_string_begin
  report_net -digits 6 $net
  set text [sta::redirect_string_end]
  set figures {}
  foreach kind {Pin Wire Total} {
    if {![regexp "$kind capacitance: (\\S+)" $text -> value]} {
      puts stderr "block: no $kind capacitance for net $net"
      exit 1
    }
    # A range min-max is printed where corners differ; take the larger
    lappend figures [expr {[lindex [split $value -] end] * 1000.0}]
  }
  puts $report [format "%-16s %10.3f %10.3f %10.3f" $net {*}$figures]
}
close $report
step "wrote $out/net_capacitance.txt"
exit 0
