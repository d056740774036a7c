# Nothing is resized or buffered here, because a resizer can break the monotonic paths of domino logic.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build block]
file mkdir $out
set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

# CELLS
set cells {ibd_inv_4 ibd_dand2_1 ibd_dor2_1 ibd_dxor2_1 ibd_dff2_1 ibd_plat_1 ibd_tap_1 ibd_fill_1}
set tap_cell ibd_tap_1
set fill_cell ibd_fill_1

# FLOORPLAN (um): a core of 44 sites by 10 rows, 10 sites and one row of margin to the die
set site_width 0.48
set row_height 5.04
set core_sites 44
set core_rows 10
set margin_sites 10
set margin_rows 1

# METAL2 TRACKS: on site centres, the core origin plus 0.24 on a 0.48 pitch
set metal2_offset 0.24
set metal2_pitch 0.48

# POWER: Metal1 followpins as wide as the cells' rails, Metal4 straps
set rail_width 0.48
set strap_width 0.80
set strap_pitch 7.20
set strap_offset 1.20

# PLACEMENT: the cells fill half of the core
set density 0.6

# ROUTING
set signal_layers Metal2-Metal5
set pin_hor_layer Metal3
set pin_ver_layer Metal2
set seed 1

# READ
read_lef $kit_lef
read_lef [file join $root lef ibd_site.lef]
foreach cell $cells {
    read_lef [file join $root lef $cell.lef]
}
read_liberty [file join $root lib ibdomino_tt_1p20V_25C.lib]
read_verilog [file join $root block ibd_block.v]
link_design ibd_block

# FLOORPLAN on the site grid
set core_llx [expr {$margin_sites * $site_width}]
set core_lly [expr {$margin_rows * $row_height}]
set core_urx [expr {$core_llx + $core_sites * $site_width}]
set core_ury [expr {$core_lly + $core_rows * $row_height}]
set die_urx [expr {$core_urx + $margin_sites * $site_width}]
set die_ury [expr {$core_ury + $margin_rows * $row_height}]
initialize_floorplan -site ibd_site \
    -die_area [list 0 0 $die_urx $die_ury] \
    -core_area [list $core_llx $core_lly $core_urx $core_ury]

# TRACKS: the kit's pitches and offsets, but Metal2 through the site centres of the core
foreach layer {Metal1 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    make_tracks $layer
}
set m2_offset [expr {fmod($core_llx + $metal2_offset, $metal2_pitch)}]
make_tracks Metal2 -x_offset $m2_offset -x_pitch $metal2_pitch -y_offset 0 -y_pitch $metal2_pitch

# TAPS at both ends of every row
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance 100

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# PLACEMENT: cells first without the ports, then the ports beside them, then the cells again
global_placement -skip_io -density $density
place_pins -hor_layers $pin_hor_layer -ver_layers $pin_ver_layer
global_placement -density $density
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal $signal_layers
global_route
detailed_route -or_seed $seed -droute_end_iter 64 -output_drc [file join $out route_drc.rpt]
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed routing left $violations violations, see [file join $out route_drc.rpt]"
}

# FILL
filler_placement $fill_cell
check_placement -verbose

# WRITE
write_db [file join $out ibd_block.odb]
write_def [file join $out ibd_block.def]
write_verilog [file join $out ibd_block.v]
