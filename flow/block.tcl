# openroad -exit -no_init -threads 1 flow/block.tcl, from the project's root
source layout/rules.tcl

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

set pdk_root [env_or PDK_ROOT /opt/pdk]
set lef_dir [env_or LEF_DIR build/lef]
set out [env_or BLOCK_DIR build/block]
set utilisation 50
file mkdir $out

set tech $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
foreach path [list $tech lef/site.lef] {
    if {![file exists $path]} {
        error "$path: no such file"
    }
}
read_lef $tech
read_lef lef/site.lef
set cell_lefs [lsort [glob -nocomplain $lef_dir/drt__*.lef]]
if {[llength $cell_lefs] == 0} {
    error "$lef_dir: no cell LEF"
}
foreach path $cell_lefs {
    read_lef $path
}
read_verilog flow/block.v
link_design drt_block

# a margin of two rows and 18 sites around the core, for the pins and the grid
set site [drt::get site]
set height [drt::get height]
set margin_y [expr {2 * $height}]
set margin_x [expr {18 * $site}]
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -site unit12t \
    -core_space [list $margin_y $margin_y $margin_x $margin_x]

# li1 tracks on the pin grid of the template; the metal tracks are the kit's
make_tracks li1 -x_offset [drt::get pin_x0] -x_pitch $site -y_offset [drt::get pin_y0] -y_pitch [drt::get track]
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# taps at the rule table's distance, and as endcaps at both ends of every row
tapcell -distance [drt::tap_distance] -tapcell_master drt__tap_1 -endcap_master drt__tap_1

# supplies, with the bodies on the rails
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width [drt::get rail_width] -followpins
# met4 straps at the width and pitch of the kit's own grid
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 6.0
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
filler_placement drt__fill_1
check_placement -verbose

set_routing_layers -signal met1-met4
global_route
file delete -force $out/route_drc.rpt
detailed_route -output_drc $out/route_drc.rpt
if {![file exists $out/route_drc.rpt] || [file size $out/route_drc.rpt] > 0} {
    error "detailed_route left violations or wrote no report: $out/route_drc.rpt"
}

report_wire_length -net * -detailed_route -file $out/wire_length.txt
write_db $out/final.odb
write_def $out/final.def
