set build [file join [pwd] build layout]

# LAYOUT NETLIST

# The devices come from sizing/schematic.py through layout/sizes_tcl.py, as
# device_table: name {size {drain gate source}}, with dotted hierarchical names.

# Pairs of nets that trade places in the mirror image. Every device either
# maps onto another device through this table or onto itself.
set net_pairs {
    INP             INN
    pan             pap
    lat.xn          lat.xp
    latn            latp
    resetb          setb
    reset           set_
    OUTP            OUTN
    resetb_nand.mid setb_nand.mid
    norp.mid        norn.mid
}

# Each row is {left core right}. The core is drawn from its left end to the
# center line and mirrored into its right half with every device replaced by
# its pair. A device that is its own pair puts half of its fingers in each
# half. {interleave A B} shares the fingers of A and B between the halves as
# ABBA BAAB, common centroid for an even count.
set nrow_plan {
    {mb}
    {norp.mna norp.mnb reset_inv.mn resetb_nand.mna resetb_nand.mnb
        lat.mr1 lat.mr3 lat.mn1 pre.ms pre.mt {interleave pre.m1 pre.m2}}
    {clk_inv.mn}
}
set prow_plan {
    {}
    {norp.mpa norp.mpb reset_inv.mp resetb_nand.mpa resetb_nand.mpb
        lat.mp1 pre.ml1 lat.mt {interleave lat.mi1 lat.mi2}}
    {clk_inv.mp}
}

set input_ports {INP INN CLK EN IBIAS}
set output_ports {OUTP OUTN}
set rails {VDD VSS}

# Track rows from the nfet row up, by the first net of each pair. The static
# nets separate the clocks from the input, preamplifier and output pairs.
set track_order {
    pre.sink pre.tail INP IBIAS pan EN CLK clkb OUTP latn lat.xn lat.tail
    resetb_nand.mid reset resetb norp.mid
}

# GEOMETRY

# Distances are in Magic's internal unit of 5 nm. The first six follow the
# kit generator's drawing of one finger without a guard ring; a kit that draws
# differently shows up in DRC and LVS.
set sd_offset 29        ;# gate edge to the center of a diffusion contact strip
set diff_overhang 58    ;# gate edge to the end of the diffusion
set ncenter 31          ;# nfet diffusion center under the cell origin
set pcenter 36          ;# pfet diffusion center over the cell origin
set ngate_pad 32        ;# nfet diffusion top to its gate contact metal1
set pgate_pad 41        ;# pfet diffusion bottom to its gate contact metal1
set block_margin 30     ;# diffusion end to the edge of a device block
set npitch 88           ;# metal2 stubs of the nfet row
set ppitch 140          ;# metal4 stubs and metal3 pads of the pfet row
set track_pitch 132
set rail_height 106
set tap_gap 80          ;# tap diffusion to device diffusion
set edge 60
set track0 60
set side_gap 200        ;# mirrored core to the unpaired devices at its ends
set twist_offset 80     ;# center line to the jogs of a track crossover

# The center gaps are wider than the crossovers need. The two paths of a
# crossover are on different layers, and stubs close to them would couple
# unequally into the two nets of a pair.
set ngap 300            ;# center line to the nearest nfet block
set pgap 300            ;# center line to the nearest pfet block

# HELPERS

proc um_to_units {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centered {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc is_signal {net} {
    return [expr {$net ni $::rails}]
}

proc device_cell {type wu lu} {
    global device_cells
    set key "$type $wu $lu"
    if {![info exists device_cells($key)]} {
        set w [format %.3f [expr {$wu / 200.0}]]
        set l [format %.3f [expr {$lu / 200.0}]]
        if {$type eq "nfet_01v8"} {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
        } else {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        }
    }
    return $device_cells($key)
}

# FINGERS

proc device {name} {
    global device_table device_sizes
    if {![dict exists $device_table $name]} {
        error "unknown device $name"
    }
    lassign [dict get $device_table $name] key nets
    set size [dict get $device_sizes $key]
    lassign $nets drain gate source
    return [dict create name $name key $key drain $drain gate $gate source $source \
        type [dict get $size type] fingers [dict get $size fingers] \
        wu [um_to_units [dict get $size finger_w]] lu [um_to_units [dict get $size l]]]
}

proc partner_net {net} {
    global net_partner
    if {[dict exists $net_partner $net]} {
        return [dict get $net_partner $net]
    }
    return $net
}

# The device whose nets are the mirror image of this one's, itself first.
proc partner_device {name} {
    global device_table
    lassign [dict get $device_table $name] key nets
    set image [lmap net $nets {partner_net $net}]
    if {$image eq $nets} {
        return $name
    }
    dict for {other info} $device_table {
        if {[lindex $info 0] eq $key && [lindex $info 1] eq $image} {
            return $other
        }
    }
    error "device $name has no mirror partner"
}

# A flipped finger has its drain on the left.
proc finger {dev index flip} {
    set f [dict merge $dev [dict create index $index flip $flip]]
    if {$flip} {
        dict set f left [dict get $dev drain]
        dict set f right [dict get $dev source]
    } else {
        dict set f left [dict get $dev source]
        dict set f right [dict get $dev drain]
    }
    return $f
}

proc mirror_finger {f} {
    set dev [device [partner_device [dict get $f name]]]
    set index [expr {[dict get $dev fingers] - 1 - [dict get $f index]}]
    return [finger $dev $index [expr {![dict get $f flip]}]]
}

proc expand_plain {order} {
    set row {}
    foreach name $order {
        set dev [device $name]
        for {set i 0} {$i < [dict get $dev fingers]} {incr i} {
            lappend row [finger $dev $i [expr {$i % 2}]]
        }
    }
    return $row
}

# Left half of a mirrored core, and the odd fingers of self-paired devices
# that cannot be split between the halves.
proc expand_half {order} {
    set half {}
    set spare {}
    foreach item $order {
        if {[lindex $item 0] eq "interleave"} {
            lassign $item kind a b
            if {[partner_device $a] ne $b} {
                error "$a and $b are not a mirror pair"
            }
            set deva [device $a]
            set devb [device $b]
            set ia 0
            set ib 0
            for {set k 0} {$k < [dict get $deva fingers]} {incr k} {
                if {$k % 4 == 0 || $k % 4 == 3} {
                    lappend half [finger $deva $ia [expr {$k % 2}]]
                    incr ia
                } else {
                    lappend half [finger $devb $ib [expr {$k % 2}]]
                    incr ib
                }
            }
            continue
        }
        set dev [device $item]
        set count [dict get $dev fingers]
        if {[partner_device $item] ne $item} {
            for {set i 0} {$i < $count} {incr i} {
                lappend half [finger $dev $i [expr {$i % 2}]]
            }
            continue
        }
        set own [expr {$count / 2}]
        for {set i 0} {$i < $own} {incr i} {
            lappend half [finger $dev $i [expr {$i % 2}]]
        }
        if {$count % 2} {
            lappend spare [finger $dev $own 0]
        }
    }
    return [list $half $spare]
}

# Every device must appear exactly once across both rows.
proc check_rows {rows} {
    global device_table
    set seen {}
    foreach f $rows {
        dict incr seen [dict get $f name]
    }
    dict for {name info} $device_table {
        set dev [device $name]
        if {![dict exists $seen $name] || [dict get $seen $name] != [dict get $dev fingers]} {
            error "device $name is not placed with all its fingers"
        }
    }
}

# PLACEMENT

# Columns where a finger's terminals leave the row, relative to its gate
# center. The plan is made for the unflipped finger and mirrored for a flipped
# one, so a finger and its mirror image always leave the row at mirrored
# columns.
proc plan_finger {f pitch} {
    global sd_offset diff_overhang block_margin
    set lu [dict get $f lu]
    set xl [expr {-($lu / 2 + $sd_offset)}]
    set xr [expr {$lu / 2 + $sd_offset}]
    if {![is_signal [dict get $f gate]]} {
        error "gate of [dict get $f name] is on a rail"
    }
    set needl [is_signal [dict get $f source]]
    set needr [is_signal [dict get $f drain]]
    set cols {}
    set coll $xl
    set colr $xr
    if {$needl} {
        lappend cols $xl
    }
    if {$needr} {
        if {$needl && $colr - $xl < $pitch} {
            set colr [expr {$xl + $pitch}]
        }
        lappend cols $colr
    }

    set candidates [list 0]
    if {!$needl} {lappend candidates $xl}
    if {!$needr} {lappend candidates $xr}
    set colg ""
    foreach candidate $candidates {
        set clear 1
        foreach c $cols {
            if {abs($c - $candidate) < $pitch} {set clear 0}
        }
        if {$clear} {
            set colg $candidate
            break
        }
    }
    if {$colg eq ""} {
        set colg [expr {[tcl::mathfunc::min {*}$cols] - $pitch}]
    }

    set all [concat $cols [list $colg]]
    set half [expr {$lu / 2 + $diff_overhang}]
    set extent_left [expr {min(-$half - $block_margin, [tcl::mathfunc::min {*}$all] - $pitch / 2)}]
    set extent_right [expr {max($half + $block_margin, [tcl::mathfunc::max {*}$all] + $pitch / 2)}]
    if {[dict get $f flip]} {
        lassign [list [expr {-$colr}] [expr {-$coll}] [expr {-$colg}] \
            [expr {-$extent_right}] [expr {-$extent_left}]] \
            coll colr colg extent_left extent_right
    }
    return [dict merge $f [dict create xl $xl xr $xr coll $coll colr $colr colg $colg \
        extent_left $extent_left extent_right $extent_right]]
}

proc span_width {planned} {
    set total 0
    foreach f $planned {
        incr total [expr {[dict get $f extent_right] - [dict get $f extent_left]}]
    }
    return $total
}

proc plan_row {plan pitch} {
    lassign $plan left core right
    lassign [expand_half $core] half spare
    set half [lmap f $half {plan_finger $f $pitch}]
    set mirrored [lmap f [lreverse $half] {plan_finger [mirror_finger $f] $pitch}]
    set left [lmap f [expand_plain $left] {plan_finger $f $pitch}]
    set right [lmap f [concat $spare [expand_plain $right]] {plan_finger $f $pitch}]
    return [dict create left $left half $half mirrored $mirrored right $right]
}

# Half the cell width a planned row needs on its wider side.
proc row_reach {row gap} {
    global side_gap
    set core [expr {$gap + [span_width [dict get $row half]] + $side_gap}]
    return [expr {$core + max([span_width [dict get $row left]], [span_width [dict get $row right]])}]
}

proc pack_left {fingers cursor} {
    set placed {}
    foreach f [lreverse $fingers] {
        set x [expr {$cursor - [dict get $f extent_right]}]
        set cursor [expr {$x + [dict get $f extent_left]}]
        set placed [linsert $placed 0 [dict merge $f [dict create x $x]]]
    }
    return $placed
}

proc pack_right {fingers cursor} {
    set placed {}
    foreach f $fingers {
        set x [expr {$cursor - [dict get $f extent_left]}]
        set cursor [expr {$x + [dict get $f extent_right]}]
        lappend placed [dict merge $f [dict create x $x]]
    }
    return $placed
}

proc shield_offset {row gap} {
    global side_gap
    return [expr {$gap + [span_width [dict get $row half]] + $side_gap / 2}]
}

# Fingers are packed outwards from the center line, the right half at the
# mirror image of the left.
proc place_row {row center gap} {
    global side_gap
    set half [pack_left [dict get $row half] [expr {$center - $gap}]]
    set mirrored {}
    foreach f [dict get $row mirrored] left [lreverse $half] {
        lappend mirrored [dict merge $f [dict create x [expr {2 * $center - [dict get $left x]}]]]
    }
    set reach [expr {$gap + [span_width [dict get $row half]] + $side_gap}]
    set left [pack_left [dict get $row left] [expr {$center - $reach}]]
    set right [pack_right [dict get $row right] [expr {$center + $reach}]]
    return [concat $left $half $mirrored $right]
}

# Absolute columns of one finger as {x net}, for track assignment.
proc finger_columns {f} {
    set x [dict get $f x]
    set cols [list [list [expr {$x + [dict get $f colg]}] [dict get $f gate]]]
    if {[is_signal [dict get $f left]]} {
        lappend cols [list [expr {$x + [dict get $f coll]}] [dict get $f left]]
    }
    if {[is_signal [dict get $f right]]} {
        lappend cols [list [expr {$x + [dict get $f colr]}] [dict get $f right]]
    }
    return $cols
}

# TRACKS

# Every track is either its own mirror image, centered on the center line, or
# shares its row with the mirror image of its pair. A pair with columns on
# both sides of the center line takes two rows and swaps them at the center
# line, so each net of the pair sees the same neighbours over the same length.
# Rows: a list of {net lo hi} per row.
proc track_units {columns center} {
    global input_ports output_ports twist_offset net_pairs
    set ports [concat $input_ports $output_ports]
    set xs {}
    foreach col $columns {
        lassign $col x net
        dict lappend xs $net $x
    }
    set units {}
    set done {}
    dict for {net positions} $xs {
        if {$net in $done} continue
        set partner [partner_net $net]
        lappend done $net $partner
        if {$partner eq $net} {
            set reach 0
            foreach x $positions {
                set reach [expr {max($reach, abs($x - $center) + 40)}]
            }
            if {$net in $ports} {
                set reach $center
            }
            lappend units [list $net [list [list [list $net [expr {$center - $reach}] [expr {$center + $reach}]]]] 0]
            continue
        }
        set a [expr {[lsearch $net_pairs $net] % 2 ? $partner : $net}]
        set b [partner_net $a]
        set left_a {}
        set right_a {}
        set left_b {}
        set right_b {}
        foreach name {a b} {
            foreach x [dict get $xs [set $name]] {
                if {$x < $center} {
                    lappend left_$name $x
                } else {
                    lappend right_$name $x
                }
            }
        }
        set mirror_right_a [lmap x $right_a {expr {2 * $center - $x}}]
        set mirror_right_b [lmap x $right_b {expr {2 * $center - $x}}]
        if {$a in $ports || ([llength $left_a] && [llength $right_a])} {
            foreach x [concat $left_a $left_b $mirror_right_a $mirror_right_b] {
                if {$x > $center - $twist_offset} {
                    error "column of $a or $b at $x is too close to the center line"
                }
            }
            set far1 [expr {[tcl::mathfunc::min {*}$left_a {*}$mirror_right_b $center] - 40}]
            set far2 [expr {[tcl::mathfunc::min {*}$left_b {*}$mirror_right_a $center] - 40}]
            if {$a in $ports} {
                set far1 0
                set far2 0
            }
            set inner [expr {$center - $twist_offset + 40}]
            set row1 [list [list $a $far1 $inner] [list $b [expr {2 * $center - $inner}] [expr {2 * $center - $far1}]]]
            set row2 [list [list $b $far2 $inner] [list $a [expr {2 * $center - $inner}] [expr {2 * $center - $far2}]]]
            lappend units [list $a [list $row1 $row2] 1]
            continue
        }
        if {[llength $left_a]} {
            set near $a
            set far $b
            set positions [concat $left_a $mirror_right_b]
        } else {
            set near $b
            set far $a
            set positions [concat $left_b $mirror_right_a]
        }
        set lo [expr {[tcl::mathfunc::min {*}$positions] - 40}]
        set hi [expr {[tcl::mathfunc::max {*}$positions] + 40}]
        if {$hi > $center - 30} {
            error "track of $near reaches the center line"
        }
        set row [list [list $near $lo $hi] [list $far [expr {2 * $center - $hi}] [expr {2 * $center - $lo}]]]
        lappend units [list $a [list $row] 0]
    }
    return $units
}

# First fit in order of rank, low ranks nearest the nfet row.
proc pack_tracks {units rank} {
    set ordered [lsort -real -index 0 [lmap unit $units {
        list [dict get $rank [lindex $unit 0]] $unit
    }]]
    set occupied {}
    set placed {}
    set count 0
    foreach entry $ordered {
        lassign [lindex $entry 1] net rows twisted
        for {set k 0} {1} {incr k} {
            set clear 1
            set i 0
            foreach row $rows {
                set busy {}
                if {[dict exists $occupied [expr {$k + $i}]]} {
                    set busy [dict get $occupied [expr {$k + $i}]]
                }
                incr i
                foreach segment $row {
                    lassign $segment name lo hi
                    foreach other $busy {
                        lassign $other olo ohi
                        if {$lo < $ohi + 60 && $olo < $hi + 60} {set clear 0}
                    }
                }
            }
            if {$clear} break
        }
        set i 0
        foreach row $rows {
            foreach segment $row {
                dict lappend occupied [expr {$k + $i}] [lrange $segment 1 2]
            }
            incr i
        }
        lappend placed [list $k $rows $twisted]
        set count [expr {max($count, $k + [llength $rows])}]
    }
    return [list $placed $count]
}

# DRAWING

# Via stack from metal1 to metal4, with a metal3 pad large enough for its
# minimum area.
proc via_stack {x y {from_metal1 1}} {
    if {$from_metal1} {
        centered metal1 $x $y 52 64
    }
    centered metal2 $x $y 56 74
    centered metal3 $x $y 68 144
    if {$from_metal1} {
        centered via1 $x $y 52 52
    }
    centered via2 $x $y 56 56
    centered via3 $x $y 64 64
}

proc metal1_via {x y} {
    centered metal1 $x $y 52 64
    centered via1 $x $y 52 52
}

# Draws a finger and returns its columns as {x y net}.
proc draw_nfet {f nbottom rail_top} {
    global ncenter ngate_pad
    set x [dict get $f x]
    set wu [dict get $f wu]
    set lu [dict get $f lu]
    set cell [device_cell [dict get $f type] $wu $lu]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x [expr {$nbottom + $wu / 2 + $ncenter}]

    set yc [expr {$nbottom + $wu / 2}]
    set top [expr {$nbottom + $wu}]
    set cols {}
    foreach side {left right} offset [list [dict get $f xl] [dict get $f xr]] \
        column [list [dict get $f coll] [dict get $f colr]] {
        set net [dict get $f $side]
        set xs [expr {$x + $offset}]
        set xc [expr {$x + $column}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$xs - 23}] [expr {$rail_top - 20}] [expr {$xs + 23}] [expr {$nbottom + 10}]
        } elseif {$net eq "VDD"} {
            error "nfet [dict get $f name] has a terminal on VDD"
        } else {
            metal1_via $xs $yc
            if {$xc != $xs} {
                rect metal2 [expr {min($xs, $xc) - 28}] [expr {$yc - 37}] [expr {max($xs, $xc) + 28}] [expr {$yc + 37}]
            }
            lappend cols [list $xc $yc $net]
        }
    }
    set xg [expr {$x + [dict get $f colg]}]
    set yg [expr {$top + $ngate_pad + 32}]
    rect metal1 [expr {min($xg - 26, $x - 26)}] [expr {$yg - 32}] [expr {max($xg + 26, $x + 26)}] [expr {$yg + 32}]
    centered via1 $xg $yg 52 52
    lappend cols [list $xg $yg [dict get $f gate]]
    return $cols
}

proc draw_pfet {f ptop rail_bottom} {
    global pcenter pgate_pad
    set x [dict get $f x]
    set wu [dict get $f wu]
    set lu [dict get $f lu]
    set cell [device_cell [dict get $f type] $wu $lu]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x [expr {$ptop - $wu / 2 - $pcenter}]

    set yc [expr {$ptop - $wu / 2}]
    set bottom [expr {$ptop - $wu}]
    set cols {}
    foreach side {left right} offset [list [dict get $f xl] [dict get $f xr]] \
        column [list [dict get $f coll] [dict get $f colr]] {
        set net [dict get $f $side]
        set xs [expr {$x + $offset}]
        if {$net eq "VDD"} {
            rect metal1 [expr {$xs - 23}] [expr {$ptop - 10}] [expr {$xs + 23}] [expr {$rail_bottom + 20}]
        } elseif {$net eq "VSS"} {
            error "pfet [dict get $f name] has a terminal on VSS"
        } elseif {$column == $offset} {
            via_stack $xs $yc
            lappend cols [list $xs $yc $net]
        } else {
            # Strips closer than the metal4 pitch: jog on metal2 to the column.
            set xc [expr {$x + $column}]
            metal1_via $xs $yc
            rect metal2 [expr {min($xs, $xc) - 28}] [expr {$yc - 37}] [expr {max($xs, $xc) + 28}] [expr {$yc + 37}]
            via_stack $xc $yc 0
            lappend cols [list $xc $yc $net]
        }
    }
    set xg [expr {$x + [dict get $f colg]}]
    set yg [expr {$bottom - $pgate_pad - 32}]
    rect metal1 [expr {min($xg - 26, $x - 26)}] [expr {$yg - 32}] [expr {max($xg + 26, $x + 26)}] [expr {$yg + 32}]
    via_stack $xg $yg
    lappend cols [list $xg $yg [dict get $f gate]]
    return $cols
}

# Via stack from a metal1 rail to metal4, with the metal3 pad laid along the
# rail so that it stays inside the cell.
proc rail_stack {x y} {
    centered via1 $x $y 52 52
    centered metal2 $x $y 56 74
    centered via2 $x $y 56 56
    centered metal3 $x $y 144 68
    centered via3 $x $y 64 64
}

proc tap_strip {type contact x1 x2 y} {
    global rail_height
    rect $type [expr {$x1 + 40}] $y [expr {$x2 - 40}] [expr {$y + $rail_height}]
    rect locali [expr {$x1 + 64}] [expr {$y + 36}] [expr {$x2 - 64}] [expr {$y + 70}]
    rect metal1 $x1 $y $x2 [expr {$y + $rail_height}]
    rect $contact [expr {$x1 + 80}] [expr {$y + 36}] [expr {$x2 - 80}] [expr {$y + 70}]
    rect viali [expr {$x1 + 80}] [expr {$y + 36}] [expr {$x2 - 80}] [expr {$y + 70}]
}

proc track_at {segments net x} {
    foreach segment [dict get $segments $net] {
        lassign $segment lo hi yt
        if {$x >= $lo && $x <= $hi} {
            return $yt
        }
    }
    error "no track of $net at $x"
}

proc port_label {name layer class use x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name center $layer
    port make
    port $name class $class
    port $name use $use
}

# BUILD

proc build {} {
    global build nrow_plan prow_plan npitch ppitch edge track0 track_pitch
    global rail_height tap_gap input_ports output_ports device_sizes device_table
    global net_pairs net_partner ngap pgap twist_offset track_order

    source [file join $build comparator_sizes.tcl]
    set net_partner {}
    foreach {a b} $net_pairs {
        dict set net_partner $a $b
        dict set net_partner $b $a
    }

    set nplan [plan_row $nrow_plan $npitch]
    set pplan [plan_row $prow_plan $ppitch]
    set center [expr {$edge + max([row_reach $nplan $ngap], [row_reach $pplan $pgap])}]
    set width [expr {2 * $center}]
    set nrow [place_row $nplan $center $ngap]
    set prow [place_row $pplan $center $pgap]
    check_rows [concat $nrow $prow]

    set columns {}
    foreach f [concat $nrow $prow] {
        set columns [concat $columns [finger_columns $f]]
    }
    set units [track_units $columns $center]
    set rank {}
    foreach unit $units {
        set net [lindex $unit 0]
        set position [lsearch $track_order $net]
        dict set rank $net [expr {$position < 0 ? [llength $track_order] : $position}]
    }
    lassign [pack_tracks $units $rank] tracks ntracks

    set wn 0
    foreach f $nrow {set wn [expr {max($wn, [dict get $f wu])}]}
    set wp 0
    foreach f $prow {set wp [expr {max($wp, [dict get $f wu])}]}
    set nbottom [expr {$rail_height + $tap_gap}]
    set top_track [expr {$track0 + ($ntracks - 1) * $track_pitch}]
    # The lowest pfet metal3 pad is a gate stack's, 145 units under the diffusion.
    set ptop [expr {max($top_track + 34 + 60 + 145 + $wp, $nbottom + $wn + $wp + 260)}]
    set ptap [expr {$ptop + $tap_gap}]
    set height [expr {$ptap + $rail_height}]

    foreach f [glob -nocomplain -directory $build *.mag] {
        file delete $f
    }
    cd $build
    load comparator
    catch {cellname delete (UNNAMED)}
    units internal
    snap internal

    # Rails, taps and well
    tap_strip psubdiff psubdiffcont 0 $width 0
    tap_strip nsubdiff nsubdiffcont 0 $width $ptap
    rect nwell 0 [expr {$ptop - $wp - 120}] $width [expr {$height + 40}]

    # Devices
    set ncols {}
    foreach f $nrow {
        set ncols [concat $ncols [draw_nfet $f $nbottom $rail_height]]
    }
    set pcols {}
    foreach f $prow {
        set pcols [concat $pcols [draw_pfet $f $ptop $ptap]]
    }

    # Shields at both ends of the mirrored core. The unpaired devices beyond
    # them differ from end to end, so their stubs are screened from the core:
    # VSS on metal2 in the nfet row and VDD on metal4 in the pfet row.
    set bottom_track [expr {$track0 - 37}]
    set top_edge [expr {$top_track + 37}]
    foreach side {-1 1} {
        set xn [expr {$center + $side * [shield_offset $nplan $ngap]}]
        centered via1 $xn [expr {$rail_height / 2}] 52 52
        rect metal2 [expr {$xn - 28}] [expr {$rail_height / 2 - 37}] [expr {$xn + 28}] $top_edge
        set xp [expr {$center + $side * [shield_offset $pplan $pgap]}]
        set yp [expr {$ptap + $rail_height / 2}]
        rail_stack $xp $yp
        rect metal4 [expr {$xp - 34}] $bottom_track [expr {$xp + 34}] [expr {$yp + 36}]
    }

    # Tracks and stubs
    set segments {}
    foreach entry $tracks {
        lassign $entry k rows twisted
        set y1 [expr {$track0 + $k * $track_pitch}]
        foreach row $rows {
            set yt [expr {$track0 + $k * $track_pitch}]
            foreach segment $row {
                lassign $segment net lo hi
                rect metal3 $lo [expr {$yt - 34}] $hi [expr {$yt + 34}]
                dict lappend segments $net [list $lo $hi $yt]
            }
            incr k
        }
        if {!$twisted} continue

        # Crossover at the center line. The two nets take mirrored paths, one
        # on metal2 under the tracks and the other on metal4 over them.
        set y2 [expr {$y1 + $track_pitch}]
        set xa [expr {$center - $twist_offset}]
        set xb [expr {$center + $twist_offset}]
        rect metal2 [expr {$xa - 28}] [expr {$y1 - 37}] [expr {$xa + 28}] [expr {$y2 + 37}]
        rect metal2 [expr {$xa - 28}] [expr {$y2 - 37}] [expr {$xb + 28}] [expr {$y2 + 37}]
        centered via2 $xa $y1 56 56
        centered via2 $xb $y2 56 56
        rect metal4 [expr {$xb - 34}] [expr {$y1 - 36}] [expr {$xb + 34}] [expr {$y2 + 36}]
        rect metal4 [expr {$xa - 34}] [expr {$y2 - 36}] [expr {$xb + 34}] [expr {$y2 + 36}]
        centered via3 $xb $y1 64 64
        centered via3 $xa $y2 64 64
    }
    foreach col $ncols {
        lassign $col x y net
        set yt [track_at $segments $net $x]
        if {$yt >= $y} {
            rect metal2 [expr {$x - 28}] [expr {$y - 32}] [expr {$x + 28}] [expr {$yt + 37}]
        } else {
            rect metal2 [expr {$x - 28}] [expr {$yt - 37}] [expr {$x + 28}] [expr {$y + 32}]
        }
        centered via2 $x $yt 56 56
    }
    foreach col $pcols {
        lassign $col x y net
        set yt [track_at $segments $net $x]
        rect metal4 [expr {$x - 34}] [expr {$yt - 36}] [expr {$x + 34}] [expr {$y + 36}]
        centered via3 $x $yt 64 64
    }

    # Ports
    foreach net $input_ports {
        set yt [track_at $segments $net 0]
        port_label $net metal3 input signal 0 [expr {$yt - 34}] 68 [expr {$yt + 34}]
    }
    foreach net $output_ports {
        set yt [track_at $segments $net $width]
        port_label $net metal3 output signal [expr {$width - 68}] [expr {$yt - 34}] $width [expr {$yt + 34}]
    }
    port_label VDD metal1 inout power 0 $ptap 68 [expr {$ptap + $rail_height}]
    port_label VSS metal1 inout ground 0 0 68 $rail_height

    puts "comparator: [format %.2f [expr {$width / 200.0}]] x [format %.2f [expr {$height / 200.0}]] um,\
        [llength $nrow] nfet and [llength $prow] pfet fingers, $ntracks tracks"

    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "comparator: Magic DRC count $errors"

    writeall force
    file delete -force comparator.gds
    gds write comparator.gds
    if {![file exists comparator.gds]} {
        error "no GDS was written"
    }
}

if {[catch {build} message]} {
    puts stderr "comparator.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
