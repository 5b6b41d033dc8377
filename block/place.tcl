# Floorplan, taps, power grid, pins and placement of a block on one row template.
source [file join [file dirname [info script]] settings.tcl]
block_settings {BLOCK_TOP BLOCK_NETLIST BLOCK_RUN TECH_LEF CELL_LEFS LIBERTY SITE TAP_CELL
                FILL_CELLS RAIL_WIDTH UTILISATION TAP_DISTANCE PADDING TRACKS}

# LIBRARY AND NETLIST
read_lef $TECH_LEF
foreach lef $CELL_LEFS {
    read_lef $lef
}
read_liberty $LIBERTY
read_verilog $BLOCK_NETLIST
link_design $BLOCK_TOP

# FLOORPLAN
# The margin is whole rows and sites, so that snapping the core to the site keeps the utilisation.
set db [ord::get_db]
set site_master ""
foreach library [$db getLibs] {
    set found [$library findSite $SITE]
    if {$found ne "NULL"} {
        set site_master $found
    }
}
if {$site_master eq ""} {
    puts stderr "block flow: no LEF defines the site $SITE"
    exit 2
}
set unit [[$db getTech] getDbUnitsPerMicron]
set row_height [expr {double([$site_master getHeight]) / $unit}]
set site_width [expr {double([$site_master getWidth]) / $unit}]
set margin_y [expr {2 * $row_height}]
set margin_x [expr {10 * $site_width}]
initialize_floorplan -utilization $UTILISATION -aspect_ratio 1 -site $SITE \
    -core_space [list $margin_y $margin_y $margin_x $margin_x]

# TRACKS
# The kit's tracks file has a line per layer and direction: layer, X or Y, offset, pitch.
set tracks [open $TRACKS]
set track_layers {}
while {[gets $tracks line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 4 || [lindex $line 1] ni {X Y}} {
        puts stderr "block flow: $TRACKS: cannot read the line '$line'"
        exit 2
    }
    lassign $line layer direction offset pitch
    if {$layer ni $track_layers} {
        lappend track_layers $layer
    }
    set track($layer,$direction) [list $offset $pitch]
}
close $tracks
foreach layer $track_layers {
    if {![info exists track($layer,X)] || ![info exists track($layer,Y)]} {
        puts stderr "block flow: $TRACKS gives $layer in one direction only"
        exit 2
    }
    lassign $track($layer,X) x_offset x_pitch
    lassign $track($layer,Y) y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# TAPS
tapcell -distance $TAP_DISTANCE -tapcell_master $TAP_CELL

# POWER GRID
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width $RAIL_WIDTH -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 27.14 -offset 13.57
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# PLACEMENT
# The cells are spread once without the pins, so that each pin goes where its net lies.
set density [expr {$UTILISATION / 100.0 + 0.05}]
if {$PADDING != 0} {
    set_placement_padding -global -left $PADDING -right $PADDING
}
global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $density
detailed_placement

# Every gap in the rows is filled, because a gap splits the nwell and the implants of the cells
# beside it into islands narrower or closer than the rules allow.
filler_placement $FILL_CELLS
check_placement -verbose

write_def $BLOCK_RUN/placed.def
write_db $BLOCK_RUN/placed.odb
