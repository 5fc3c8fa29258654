source blocks/shiftreg16/floorplan.tcl
source blocks/shiftreg16/stacks.tcl

set out $::env(BLOCK_OUT)
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set started [clock milliseconds]

# regions bottom up: name, kind, rows, instances
set regions {
  gated     header    8 {^(stage|data|clk_leaf|switch)_}
  always_on always_on 1 {^aon_}
}
set supplies {VDD power VSS ground TVDD VDD TVSS VSS}
# block inputs that stay low through every sleep; any other input counts as always-on for a retention cell's D
set low_inputs {}

proc step {name} {
  puts "zarth: step $name at [format %.1f [expr {([clock milliseconds] - $::started) / 1000.0}]] s"
}

# views
step read
read_lef $tech_lef
read_lef lef/zarth_site.lef
read_lef lef/zarth.lef
read_liberty lib/zarth_tt_1p20V_25C.lib
read_verilog blocks/shiftreg16/shiftreg16.v
link_design shiftreg16
set block [ord::get_db_block]
if {[get_lib_cells -quiet zarth_rdff_1] eq {}} {
  puts "zarth: lib/zarth_tt_1p20V_25C.lib has no zarth_rdff_1; it is linked from its LEF, and no step is timing-driven"
}

# floorplan
step floorplan
initialize_floorplan -site zarth_core -die_area {0 0 130.56 81.9} -core_area {12.48 12.6 118.08 69.3}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2
set plan [zarth::rail_plan $block $regions]
zarth::make_regions $block $regions
puts "zarth: [llength [zarth::check_retention_d $block $regions $low_inputs]] retention cells whose D is low through sleep"
place_pins -hor_layers Metal3 -ver_layers Metal2

# row ends, switches and the stacked pair
step taps
tapcell -endcap_master zarth_tap -endcap_prefix TAP_
puts "zarth: switches [join [zarth::place_switches $block $plan {^switch_} zarth_tap]]"
puts "zarth: clk_leaf_0 lies in [zarth::place_above $block clk_leaf_0 switch_0 6.72] above switch_0"

# power
step power
foreach net {VDD VSS} { zarth::supply_net $block $net }
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid grid -layers {TopMetal1 TopMetal2} -widths 2.0 -spacings 2.0 -core_offsets 2.0
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal5 -width 0.8 -spacing 1.72 -pitch 6.3 -offset 1.5 \
  -nets {VDD VSS} -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {Metal5 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
# the cells' supply pins are connected after placement, from the rails that they land on
suppress_message PDN 189
pdngen
zarth::gate_rails $block $plan
write_db $out/floorplan.odb

# placement
step place
global_placement -density 0.7
detailed_placement
filler_placement zarth_fill_1
check_placement
zarth::connect_supplies $block $supplies
zarth::check_regions $block $plan
puts "zarth: [zarth::check_taps $block VSS] zarth_tap in always-on and header-gated rows"
set pairs [zarth::check_island_under $block]
puts "zarth: [llength $pairs] VDD-tied cells above island cells, as [lindex $pairs 0]"
puts "zarth: [zarth::drop_stacks $block] via stacks dropped"
puts "zarth: [zarth::count_stacks $block] via stacks counted"
write_db $out/placed.odb

# routing
step route
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -or_seed 7
write_db $out/shiftreg16.odb
step done
