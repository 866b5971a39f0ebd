# SHAPES

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centered {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# A horizontal bar from x1 to x2, in either order, at y, reaching half_width
# past each end and half_height above and below y.
proc span {layer x1 x2 y half_width half_height} {
    rect $layer [expr {min($x1, $x2) - $half_width}] [expr {$y - $half_height}] \
        [expr {max($x1, $x2) + $half_width}] [expr {$y + $half_height}]
}

# Each port is also kept in cell_ports under its cell, so that a cell that
# places this one can label the same shapes as its own ports.
proc port_label {name layer class use x1 y1 x2 y2} {
    global cell_ports
    box values $x1 $y1 $x2 $y2
    label $name center $layer
    port make
    port $name class $class
    port $name use $use
    dict lappend cell_ports [cellname list self] [list $name $layer $class $use $x1 $y1 $x2 $y2]
}

# VIAS

proc metal1_via {x y} {
    global metal1_pad_width metal1_pad_height via1_size
    centered metal1 $x $y $metal1_pad_width $metal1_pad_height
    centered via1 $x $y $via1_size $via1_size
}

# Via stack from metal1 to metal4, with a metal3 pad large enough for its
# minimum area.
proc via_stack {x y {from_metal1 1}} {
    global metal1_pad_width metal1_pad_height metal2_width metal2_pad_height
    global metal3_width metal3_pad_length via1_size via2_size via3_size
    if {$from_metal1} {
        centered metal1 $x $y $metal1_pad_width $metal1_pad_height
    }
    centered metal2 $x $y $metal2_width $metal2_pad_height
    centered metal3 $x $y $metal3_width $metal3_pad_length
    if {$from_metal1} {
        centered via1 $x $y $via1_size $via1_size
    }
    centered via2 $x $y $via2_size $via2_size
    centered via3 $x $y $via3_size $via3_size
}

# Via stack from a metal1 rail to metal4, with the metal3 pad laid along the
# rail so that it stays inside the cell.
proc rail_stack {x y} {
    global metal2_width metal2_pad_height metal3_width metal3_pad_length
    global via1_size via2_size via3_size
    centered via1 $x $y $via1_size $via1_size
    centered metal2 $x $y $metal2_width $metal2_pad_height
    centered via2 $x $y $via2_size $via2_size
    centered metal3 $x $y $metal3_pad_length $metal3_width
    centered via3 $x $y $via3_size $via3_size
}

# ROUTING

proc metal2_jog {x1 x2 y} {
    global metal2_half_width metal2_pad_half_height
    span metal2 $x1 $x2 $y $metal2_half_width $metal2_pad_half_height
}

# Metal2 from a device via at y to its track at yt, and the via2 onto it.
proc metal2_stub {x y yt} {
    global metal2_half_width metal2_pad_half_height stub_end via2_size
    if {$yt >= $y} {
        rect metal2 [expr {$x - $metal2_half_width}] [expr {$y - $stub_end}] \
            [expr {$x + $metal2_half_width}] [expr {$yt + $metal2_pad_half_height}]
    } else {
        rect metal2 [expr {$x - $metal2_half_width}] [expr {$yt - $metal2_pad_half_height}] \
            [expr {$x + $metal2_half_width}] [expr {$y + $stub_end}]
    }
    centered via2 $x $yt $via2_size $via2_size
}

# Metal4 from a via stack at y to its track at yt, and the via3 onto it.
proc metal4_stub {x y yt} {
    global metal4_half_width metal4_end via3_size
    rect metal4 [expr {$x - $metal4_half_width}] [expr {min($y, $yt) - $metal4_end}] \
        [expr {$x + $metal4_half_width}] [expr {max($y, $yt) + $metal4_end}]
    centered via3 $x $yt $via3_size $via3_size
}

proc track {lo hi y} {
    global track_half_width
    rect metal3 $lo [expr {$y - $track_half_width}] $hi [expr {$y + $track_half_width}]
}

# Crossover of the tracks at y1 and y2, with jogs at xa and xb. The two nets
# take mirrored paths, one on metal2 under the tracks and the other on metal4
# over them.
proc crossover {xa xb y1 y2} {
    global metal2_half_width metal2_pad_half_height metal4_half_width metal4_end
    global via2_size via3_size
    rect metal2 [expr {$xa - $metal2_half_width}] [expr {$y1 - $metal2_pad_half_height}] \
        [expr {$xa + $metal2_half_width}] [expr {$y2 + $metal2_pad_half_height}]
    metal2_jog $xa $xb $y2
    centered via2 $xa $y1 $via2_size $via2_size
    centered via2 $xb $y2 $via2_size $via2_size
    rect metal4 [expr {$xb - $metal4_half_width}] [expr {$y1 - $metal4_end}] \
        [expr {$xb + $metal4_half_width}] [expr {$y2 + $metal4_end}]
    rect metal4 [expr {$xa - $metal4_half_width}] [expr {$y2 - $metal4_end}] \
        [expr {$xb + $metal4_half_width}] [expr {$y2 + $metal4_end}]
    centered via3 $xb $y1 $via3_size $via3_size
    centered via3 $xa $y2 $via3_size $via3_size
}

# RAILS AND TAPS

# A metal1 rail of the given height over a tap strip, with its contacts in
# one row along the middle.
proc tap_strip {type contact x1 x2 y height} {
    global contact_size tap_inset tap_local_inset tap_contact_inset
    set bottom [expr {$y + ($height - $contact_size) / 2}]
    set top [expr {$y + ($height + $contact_size) / 2}]
    rect $type [expr {$x1 + $tap_inset}] $y [expr {$x2 - $tap_inset}] [expr {$y + $height}]
    rect locali [expr {$x1 + $tap_local_inset}] $bottom [expr {$x2 - $tap_local_inset}] $top
    rect metal1 $x1 $y $x2 [expr {$y + $height}]
    rect $contact [expr {$x1 + $tap_contact_inset}] $bottom [expr {$x2 - $tap_contact_inset}] $top
    rect viali [expr {$x1 + $tap_contact_inset}] $bottom [expr {$x2 - $tap_contact_inset}] $top
}

# Metal1 from a contact strip at x to a rail.
proc rail_strap {x y1 y2} {
    global strap_half_width
    rect metal1 [expr {$x - $strap_half_width}] $y1 [expr {$x + $strap_half_width}] $y2
}

# DEVICES

proc fet_cell {type wu lu} {
    global fet_cells
    set key "$type $wu $lu"
    if {![info exists fet_cells($key)]} {
        set w [format %.3f [units_to_um $wu]]
        set l [format %.3f [units_to_um $lu]]
        switch -- $type {
            nfet_01v8 - nfet_01v8_lvt {
                set fet_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                    w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
            }
            pfet_01v8 - pfet_01v8_lvt {
                set fet_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                    w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
            }
            default {
                error "no fet cell of type $type"
            }
        }
    }
    return $fet_cells($key)
}

# Gate contact of a finger at x, its via at xg.
proc gate_strap {x xg yg} {
    global metal1_pad_half_width metal1_pad_half_height
    span metal1 $xg $x $yg $metal1_pad_half_width $metal1_pad_half_height
}

# The kit cell of a finger, its origin at the finger's x and at y.
proc place_fet {f y} {
    set cell [fet_cell [dict get $f type] [dict get $f wu] [dict get $f lu]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [dict get $f x] $y
}

# Draws a finger and returns its columns as {x y net}.
proc draw_nfet {f nbottom rail_top} {
    global ncenter ngate_pad metal1_pad_half_height via1_size
    global strap_overlap strap_device_overlap power_rail ground_rail
    set x [dict get $f x]
    set wu [dict get $f wu]
    place_fet $f [expr {$nbottom + $wu / 2 + $ncenter}]

    set yc [expr {$nbottom + $wu / 2}]
    set top [expr {$nbottom + $wu}]
    set cols {}
    foreach side {left right} offset [list [dict get $f xl] [dict get $f xr]] \
        column [list [dict get $f coll] [dict get $f colr]] {
        set net [dict get $f $side]
        set xs [expr {$x + $offset}]
        set xc [expr {$x + $column}]
        if {$net eq $ground_rail} {
            rail_strap $xs [expr {$rail_top - $strap_overlap}] [expr {$nbottom + $strap_device_overlap}]
        } elseif {$net eq $power_rail} {
            error "nfet [dict get $f name] has a terminal on $power_rail"
        } else {
            metal1_via $xs $yc
            if {$xc != $xs} {
                metal2_jog $xs $xc $yc
            }
            lappend cols [list $xc $yc $net]
        }
    }

    set xg [expr {$x + [dict get $f colg]}]
    set yg [expr {$top + $ngate_pad + $metal1_pad_half_height}]
    gate_strap $x $xg $yg
    centered via1 $xg $yg $via1_size $via1_size
    lappend cols [list $xg $yg [dict get $f gate]]
    return $cols
}

proc draw_pfet {f ptop rail_bottom} {
    global pcenter pgate_pad metal1_pad_half_height
    global strap_overlap strap_device_overlap power_rail ground_rail
    set x [dict get $f x]
    set wu [dict get $f wu]
    place_fet $f [expr {$ptop - $wu / 2 - $pcenter}]

    set yc [expr {$ptop - $wu / 2}]
    set bottom [expr {$ptop - $wu}]
    set cols {}
    foreach side {left right} offset [list [dict get $f xl] [dict get $f xr]] \
        column [list [dict get $f coll] [dict get $f colr]] {
        set net [dict get $f $side]
        set xs [expr {$x + $offset}]
        if {$net eq $power_rail} {
            rail_strap $xs [expr {$ptop - $strap_device_overlap}] [expr {$rail_bottom + $strap_overlap}]
        } elseif {$net eq $ground_rail} {
            error "pfet [dict get $f name] has a terminal on $ground_rail"
        } elseif {$column == $offset} {
            via_stack $xs $yc
            lappend cols [list $xs $yc $net]
        } else {
            # Strips closer than the metal4 pitch: jog on metal2 to the column.
            set xc [expr {$x + $column}]
            metal1_via $xs $yc
            metal2_jog $xs $xc $yc
            via_stack $xc $yc 0
            lappend cols [list $xc $yc $net]
        }
    }

    set xg [expr {$x + [dict get $f colg]}]
    set yg [expr {$bottom - $pgate_pad - $metal1_pad_half_height}]
    gate_strap $x $xg $yg
    via_stack $xg $yg
    lappend cols [list $xg $yg [dict get $f gate]]
    return $cols
}
