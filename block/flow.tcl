set netlist [file normalize $::env(BLOCK_NETLIST)]
set design $::env(BLOCK_TOP)
set out [file normalize $::env(BLOCK_OUT)]
set table [file normalize $::env(BLOCK_TABLE)]
set lefs $::env(BLOCK_LEF)
set libs $::env(BLOCK_LIB)
set utilisation 0.70
set threads 2
file mkdir $out

# RULE TABLE
proc table_value {section key} {
    set in_section 0
    set file [open $::table]
    set lines [split [read $file] "\n"]
    close $file
    foreach line $lines {
        if {[regexp {^\[(\w+)\]} $line -> name]} {
            set in_section [expr {$name eq $section}]
        } elseif {$in_section && [regexp "^$key\\s*=\\s*(\[0-9.\]+)" $line -> value]} {
            return $value
        }
    }
    error "$::table has no $key in \[$section\]"
}

set m1_pitch [table_value template m1_pitch]
set m2_pitch [table_value template m2_pitch]
set m2_offset [table_value template m2_offset]
set site_width [table_value template site_width]
set rail_width [table_value template rail_width]
set vddl_y [expr {$m1_pitch * [table_value template vddl_track]}]
set vddl_width [table_value template vddl_width]
set latchup [expr {min([table_value rules LU_a], [table_value rules LU_b])}]

# VIEWS
foreach lef $lefs {
    read_lef $lef
}
foreach lib $libs {
    read_liberty $lib
}
read_verilog $netlist
link_design $design
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]
set_thread_count $threads

proc dbu {um} {
    return [expr {round($um * $::dbu)}]
}

proc placed_area {} {
    set area 0
    foreach inst [$::block getInsts] {
        set master [$inst getMaster]
        if {[$master getName] ne "hv_fill"} {
            set area [expr {$area + [$master getWidth] * [$master getHeight] / double($::dbu * $::dbu)}]
        }
    }
    return $area
}

# FLOORPLAN
# Rows enough for a square core at the utilisation. tapcell leaves a row empty that ends before d, the
# first tap's place, so the core is at least that wide and holds the widest cell beside two taps.
set cell_area [placed_area]
set widest 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set widest [expr {max($widest, [$master getWidth] / double($dbu))}]
    set height [expr {[$master getHeight] / double($dbu)}]
}
set tap_width [expr {[[[ord::get_db] findMaster hv_tap] getWidth] / double($dbu)}]
set tap_distance [expr {floor($latchup - $tap_width)}]
set rows [expr {max(1, round(sqrt($cell_area / $utilisation) / $height))}]
set core_height [expr {$rows * $height}]
set core_width [expr {max($cell_area / $utilisation / $core_height, $widest + 2 * $tap_width, $tap_distance + $tap_width)}]
set core_width [expr {ceil($core_width / $site_width) * $site_width}]

# The margins hold the supply straps left and right. The core starts a whole row and whole sites in,
# where initialize_floorplan would otherwise snap it.
set margin_x [expr {12 * $site_width}]
set margin_y $height
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site hvsite \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

make_tracks Metal1 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal2 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal3 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal4 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch

# TAPS
# tapcell staggers the taps of neighbouring rows by d, so every point lies within about d of a tie in
# its own row or in the row that shares its well. d keeps the tap's width of LU in hand for the tie's
# inset; the kit's LU.a and LU.b judge the routed block.
tapcell -tapcell_master hv_tap -distance $tap_distance
foreach row [$block getRows] {
    set box [$row getBBox]
    set tapped 0
    foreach inst [$block getInsts] {
        set place [$inst getBBox]
        if {[[$inst getMaster] getName] eq "hv_tap" && [$place yMin] == [$box yMin]} {
            incr tapped
        }
    }
    if {!$tapped} {
        error "row [$row getName] holds no hv_tap"
    }
}

# SUPPLIES
foreach {net pin type} {VDDH {^VDDH$} POWER VDDL {^VDDL$} POWER VSS {^VSS$} GROUND} {
    if {[set found [$block findNet $net]] eq "NULL"} {
        set found [odb::dbNet_create $block $net]
    }
    $found setSpecial
    $found setSigType $type
    add_global_connection -net $net -pin_pattern $pin -[string tolower $type]
}
global_connect

# POWER GRID
# VDDH and VSS run on the cells' rails and VDDL on a rail over each row's VDDL track, R0 or MX as the
# row lies. All three reach Metal2 straps in the margins, which carry the block's supply pins.
set strap_width 0.62
set strap_from_core {VDDL 1.20 VDDH 2.40 VSS 3.60}
set rail_reach [expr {[tcl::mathfunc::max {*}[dict values $strap_from_core]] + $strap_width}]
set core [$block getCoreArea]
set die [$block getDieArea]
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findVia Via1_XY]
set cut_pitch [expr {[table_value rules V1_a] + [table_value rules V1_b]}]
foreach net {VDDH VDDL VSS} {
    set wire($net) [odb::dbSWire_create [$block findNet $net] ROUTED]
    set rails($net) {}
}

foreach row [$block getRows] {
    set box [$row getBBox]
    set bottom [$box yMin]
    set top [$box yMax]
    if {[$row getOrient] eq "R0"} {
        lappend rails(VSS) $bottom
        lappend rails(VDDH) $top
        lappend rails(VDDL) [expr {$bottom + [dbu $vddl_y]}]
    } else {
        lappend rails(VDDH) $bottom
        lappend rails(VSS) $top
        lappend rails(VDDL) [expr {$top - [dbu $vddl_y]}]
    }
}

set rail_x0 [expr {[$core xMin] - [dbu $rail_reach]}]
set rail_x1 [expr {[$core xMax] + [dbu $rail_reach]}]
foreach {net width} [list VDDH $rail_width VSS $rail_width VDDL $vddl_width] {
    set rails($net) [lsort -integer -unique $rails($net)]
    set half [expr {[dbu $width] / 2}]
    foreach y $rails($net) {
        odb::dbSBox_create $wire($net) $metal1 $rail_x0 [expr {$y - $half}] $rail_x1 [expr {$y + $half}] FOLLOWPIN
    }
}

set strap_half [expr {[dbu $strap_width] / 2}]
foreach {net offset} $strap_from_core {
    foreach x [list [expr {[$core xMin] - [dbu $offset]}] [expr {[$core xMax] + [dbu $offset]}]] {
        odb::dbSBox_create $wire($net) $metal2 [expr {$x - $strap_half}] [$die yMin] [expr {$x + $strap_half}] [$die yMax] STRIPE
        foreach y $rails($net) {
            # two Via1 cuts, V1.b apart
            foreach side {-1 1} {
                odb::dbSBox_create $wire($net) $via1 [expr {$x + $side * [dbu $cut_pitch] / 2}] $y STRIPE
            }
        }
        set strap_x($net) $x
    }
}

# Supply pins on the right-hand straps' top ends
foreach {net use} {VDDH POWER VDDL POWER VSS GROUND} {
    set term [odb::dbBTerm_create [$block findNet $net] $net]
    $term setIoType INOUT
    $term setSigType $use
    set pin [odb::dbBPin_create $term]
    set x $strap_x($net)
    odb::dbBox_create $pin $metal2 [expr {$x - $strap_half}] [expr {[$die yMax] - [dbu 1.0]}] [expr {$x + $strap_half}] [$die yMax]
    $pin setPlacementStatus FIRM
}

# SIGNAL PINS
set_io_pin_constraint -pin_names [all_inputs] -region left:*
set_io_pin_constraint -pin_names [all_outputs] -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACEMENT
global_placement -density $utilisation -skip_io
detailed_placement
optimize_mirroring
filler_placement hv_fill
check_placement -verbose
write_db [file join $out placed.odb]

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -verbose 0
if {[file size [file join $out route_drc.rpt]] > 0} {
    error "the router left violations; see [file join $out route_drc.rpt]"
}

# RESULTS
set placed_area [placed_area]
set core_area [expr {$core_width * $core_height}]
puts [format "block %s: core %.2f x %.2f um = %.3f um2; cells and taps %.3f um2; utilisation %.1f %%" \
    $design $core_width $core_height $core_area $placed_area [expr {100 * $placed_area / $core_area}]]
write_def [file join $out $design.def]
write_db [file join $out $design.odb]
