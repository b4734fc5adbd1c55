# Central block place and route
set root [file dirname [file dirname [file normalize [info script]]]]
set kit /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "$root/build/block"}]
set utilisation [expr {[info exists ::env(BLOCK_UTILISATION)] ? $::env(BLOCK_UTILISATION) : 0.55}]
set density [expr {[info exists ::env(BLOCK_DENSITY)] ? $::env(BLOCK_DENSITY) : 0.65}]
set iterations [expr {[info exists ::env(BLOCK_ROUTE_ITERATIONS)] ? $::env(BLOCK_ROUTE_ITERATIONS) : 64}]
set netlist [expr {[info exists ::env(BLOCK_VERILOG)] ? $::env(BLOCK_VERILOG) : "$root/block/central.v"}]
set fill_masters {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
file mkdir $out
file delete -force $out/central.drc

set start [clock milliseconds]
proc step {text} {
    puts [format "=== block %s (%.1f s)" $text [expr {([clock milliseconds] - $::start) / 1000.0}]]
}

# Read the kit's views and the row cells' abstracts
step "reading LEF and Verilog"
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
set cell_lefs [lsort [glob -nocomplain $root/lef/CML_*.lef]]
if {[llength $cell_lefs] == 0} {
    error "no lef/CML_*.lef under $root"
}

foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog $netlist
link_design central
set_thread_count 2

# Size the core from the cells' area, wide enough for the widest cell
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
set widest 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
    set widest [expr {max($widest, [$master getWidth])}]
}
set site_width [expr {round(0.48 * $dbu)}]
set row_height [expr {round(3.78 * $dbu)}]
set least_width [expr {int(ceil(1.15 * $widest / $site_width)) * $site_width}]
set rows [expr {max(1, int($area / $utilisation / $least_width / $row_height))}]
set core_width [expr {int(ceil($area / $utilisation / $rows / $row_height / $site_width)) * $site_width}]
set core_height [expr {$rows * $row_height}]

# Place the core on both grids: 10.08 um is 21 sites, 11.34 um is 3 rows and 27 Metal3 pitches
# The floorplan snaps the core's lower edge up to a whole row from the die's, so the margin must be one.
set margin_x [expr {round(10.08 * $dbu)}]
set margin_y [expr {round(11.34 * $dbu)}]
set micron [expr {1.0 / $dbu}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {($core_width + 2 * $margin_x) * $micron}] [expr {($core_height + 2 * $margin_y) * $micron}]] \
    -core_area [list [expr {$margin_x * $micron}] [expr {$margin_y * $micron}] \
                    [expr {($margin_x + $core_width) * $micron}] [expr {($margin_y + $core_height) * $micron}]]
puts [format "core %.2f x %.2f um, %d rows, utilisation %.3f" [expr {$core_width * $micron}] [expr {$core_height * $micron}] \
    $rows [expr {$area / (double($core_width) * $core_height)}]]

# Lay tracks on the tech LEF's grids
# ORFS's platform sets a Metal2 pitch of 0.42 um, whose tracks miss the cells' pins at 0.48 k um.
step "tracks"
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1
make_tracks TopMetal2

# Place the ports on Metal2 and Metal3
step "pins"
place_pins -hor_layers Metal3 -ver_layers Metal2

# Join the rails to a Metal4 and Metal5 ring outside the rows
# No stripe crosses the rows, because a via stack on a rail would land beside the cells' Metal2.
step "power"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4 Metal5}
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths 1.8 -spacings 0.6 -core_offsets 1.68
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Place the cells, then fill every gap
# Port buffering, repair and clock tree synthesis stay out. A kit buffer on one leg of a CML pair
# breaks the function, and routed LVS would still pass.
step "global placement"
global_placement -density $density
step "detailed placement"
detailed_placement
check_placement -verbose
step "fill"
filler_placement $fill_masters
global_connect
check_placement -verbose

# Route on Metal2 to Metal5
step "global route"
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50 -verbose
step "detailed route"
detailed_route -output_drc $out/central.drc -droute_end_iter $iterations -verbose 1

# Write the results and count the router's violations
step "writing"
write_db $out/central.odb
write_def $out/central.def
write_verilog $out/central.v
if {![file exists $out/central.drc]} {
    error "the detailed router wrote no report $out/central.drc"
}
set violations 0
set report [open $out/central.drc]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" $line]} {
        incr violations
    }
}
close $report
puts "instances [llength [$block getInsts]]"
puts "detailed route violations $violations"
step "done"
