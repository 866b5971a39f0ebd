set build [file join [pwd] build layout]

# LAYOUT NETLIST

# name size {drain gate source}
set devices {
    mb              bias_diode   {IBIAS IBIAS VSS}
    men             en_pass      {tg EN IBIAS}
    moff            en_clamp     {tg enb VSS}
    enb_inv.mn      logic_n      {enb EN VSS}
    enb_inv.mp      logic_p      {enb EN VDD}
    pre.m1          input_pair   {pan INP pre.tail}
    pre.m2          input_pair   {pap INN pre.tail}
    pre.ml1         load         {pan pan VDD}
    pre.ml2         load         {pap pap VDD}
    pre.mt          tail         {pre.tail tg VSS}
    clk_inv.mn      logic_n      {clkb CLK VSS}
    clk_inv.mp      logic_p      {clkb CLK VDD}
    lat.mt          latch_tail   {lat.tail CLK VDD}
    lat.mi1         latch_input  {lat.xn pap lat.tail}
    lat.mi2         latch_input  {lat.xp pan lat.tail}
    lat.mp1         latch_pcross {latn latp lat.xn}
    lat.mp2         latch_pcross {latp latn lat.xp}
    lat.mn1         latch_ncross {latn latp VSS}
    lat.mn2         latch_ncross {latp latn VSS}
    lat.mr1         latch_reset  {latn CLK VSS}
    lat.mr2         latch_reset  {latp CLK VSS}
    lat.mr3         latch_reset  {lat.xn CLK VSS}
    lat.mr4         latch_reset  {lat.xp CLK VSS}
    setb_nand.mna   logic_n      {setb latp setb_nand.mid}
    setb_nand.mnb   logic_n      {setb_nand.mid clkb VSS}
    setb_nand.mpa   logic_p      {setb latp VDD}
    setb_nand.mpb   logic_p      {setb clkb VDD}
    set_inv.mn      logic_n      {set_ setb VSS}
    set_inv.mp      logic_p      {set_ setb VDD}
    resetb_nand.mna logic_n      {resetb latn resetb_nand.mid}
    resetb_nand.mnb logic_n      {resetb_nand.mid clkb VSS}
    resetb_nand.mpa logic_p      {resetb latn VDD}
    resetb_nand.mpb logic_p      {resetb clkb VDD}
    reset_inv.mn    logic_n      {reset resetb VSS}
    reset_inv.mp    logic_p      {reset resetb VDD}
    norp.mna        logic_n      {OUTP reset VSS}
    norp.mnb        logic_n      {OUTP OUTN VSS}
    norp.mpa        logic_p      {norp.mid reset VDD}
    norp.mpb        logic_p      {OUTP OUTN norp.mid}
    norn.mna        logic_n      {OUTN set_ VSS}
    norn.mnb        logic_n      {OUTN OUTP VSS}
    norn.mpa        logic_p      {norn.mid set_ VDD}
    norn.mpb        logic_p      {OUTN OUTP norn.mid}
}

# Left to right. {centroid OUTER A B} interleaves A and B as ABBA and puts
# half of OUTER's fingers on each side.
set nrow_order {
    mb men moff enb_inv.mn
    {centroid pre.mt pre.m1 pre.m2}
    lat.mr3 lat.mr1 {centroid {} lat.mn1 lat.mn2} lat.mr2 lat.mr4
    clk_inv.mn setb_nand.mnb setb_nand.mna set_inv.mn
    norn.mna norn.mnb norp.mnb norp.mna
    reset_inv.mn resetb_nand.mna resetb_nand.mnb
}
set prow_order {
    enb_inv.mp {centroid {} pre.ml1 pre.ml2}
    {centroid lat.mt lat.mi1 lat.mi2} lat.mp1 lat.mp2
    clk_inv.mp setb_nand.mpb setb_nand.mpa set_inv.mp
    norn.mpa norn.mpb norp.mpb norp.mpa
    reset_inv.mp resetb_nand.mpa resetb_nand.mpb
}

set device_table {}
foreach {name size nets} $devices {
    dict set device_table $name [list $size $nets]
}

set input_ports {INP INN CLK EN IBIAS}
set output_ports {OUTP OUTN}
set rails {VDD VSS}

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

# A flipped finger has its drain on the left.
proc finger {dev index flip} {
    set f [dict merge $dev [dict create index $index]]
    if {$flip} {
        dict set f left [dict get $dev drain]
        dict set f right [dict get $dev source]
    } else {
        dict set f left [dict get $dev source]
        dict set f right [dict get $dev drain]
    }
    return $f
}

proc expand_row {order} {
    set row {}
    foreach item $order {
        if {[llength $item] == 1} {
            set dev [device $item]
            for {set i 0} {$i < [dict get $dev fingers]} {incr i} {
                lappend row [finger $dev $i [expr {$i % 2}]]
            }
            continue
        }
        lassign $item kind outer a b
        set deva [device $a]
        set devb [device $b]
        set count [expr {max([dict get $deva fingers], [dict get $devb fingers])}]
        set core {}
        set ia 0
        set ib 0
        for {set i 0} {$i < $count} {incr i} {
            set pair [expr {$i % 2 ? [list $devb $deva] : [list $deva $devb]}]
            foreach dev $pair {
                if {$dev eq $deva && $ia < [dict get $deva fingers]} {
                    lappend core [list $deva $ia]
                    incr ia
                } elseif {$dev eq $devb && $ib < [dict get $devb fingers]} {
                    lappend core [list $devb $ib]
                    incr ib
                }
            }
        }
        set left {}
        set right {}
        if {$outer ne ""} {
            set devo [device $outer]
            set no [dict get $devo fingers]
            set half [expr {$no / 2}]
            for {set i 0} {$i < $no} {incr i} {
                if {$i < $half} {
                    lappend left [finger $devo $i [expr {$i % 2}]]
                } else {
                    lappend right [finger $devo $i [expr {($no - 1 - $i) % 2 == 0}]]
                }
            }
        }
        set k 0
        set middle {}
        foreach entry $core {
            lassign $entry dev index
            lappend middle [finger $dev $index [expr {$k % 2}]]
            incr k
        }
        set row [concat $row $left $middle $right]
    }
    return $row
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

# Columns where a finger's terminals leave the row, relative to its gate center.
proc plan_finger {f pitch} {
    global sd_offset diff_overhang block_margin
    set lu [dict get $f lu]
    set xl [expr {-($lu / 2 + $sd_offset)}]
    set xr [expr {$lu / 2 + $sd_offset}]
    set needl [is_signal [dict get $f left]]
    set needr [is_signal [dict get $f right]]
    set cols {}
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
    if {![is_signal [dict get $f gate]]} {
        error "gate of [dict get $f name] is on a rail"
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
    return [dict merge $f [dict create xl $xl xr $xr colr $colr colg $colg \
        extent_left $extent_left extent_right $extent_right]]
}

proc place_row {row pitch} {
    global edge
    set cursor $edge
    set placed {}
    foreach f $row {
        set f [plan_finger $f $pitch]
        set x [expr {$cursor - [dict get $f extent_left]}]
        set cursor [expr {$x + [dict get $f extent_right]}]
        lappend placed [dict merge $f [dict create x $x]]
    }
    return [list $placed $cursor]
}

# Absolute columns of one finger as {x net}, for track assignment.
proc finger_columns {f} {
    set x [dict get $f x]
    set cols [list [list [expr {$x + [dict get $f colg]}] [dict get $f gate]]]
    if {[is_signal [dict get $f left]]} {
        lappend cols [list [expr {$x + [dict get $f xl]}] [dict get $f left]]
    }
    if {[is_signal [dict get $f right]]} {
        lappend cols [list [expr {$x + [dict get $f colr]}] [dict get $f right]]
    }
    return $cols
}

# TRACKS

# Left-edge channel assignment. Stubs reach the tracks on metal2 from the
# nfets and on metal4 from the pfets, so no column constrains another.
proc assign_tracks {columns width} {
    global input_ports output_ports
    set spans {}
    foreach col $columns {
        lassign $col x net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x - 40)}] [expr {max($hi, $x + 40)}]]
        } else {
            dict set spans $net [list [expr {$x - 40}] [expr {$x + 40}]]
        }
    }
    foreach net $input_ports {
        dict set spans $net [lreplace [dict get $spans $net] 0 0 0]
    }
    foreach net $output_ports {
        dict set spans $net [lreplace [dict get $spans $net] 1 1 $width]
    }
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set tracks {}
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 60 > $lo} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $k $hi
        }
        dict set tracks $net [list $k $lo $hi]
    }
    return [list $tracks [llength $ends]]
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
    foreach side {left right} offset [list [dict get $f xl] [dict get $f xr]] {
        set net [dict get $f $side]
        set xs [expr {$x + $offset}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$xs - 23}] [expr {$rail_top - 20}] [expr {$xs + 23}] [expr {$nbottom + 10}]
        } elseif {$net eq "VDD"} {
            error "nfet [dict get $f name] has a terminal on VDD"
        } else {
            metal1_via $xs $yc
            lappend cols [list $xs $yc $net]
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
        column [list [dict get $f xl] [dict get $f colr]] {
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
            rect metal2 [expr {$xs - 28}] [expr {$yc - 37}] [expr {$xc + 28}] [expr {$yc + 37}]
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

proc tap_strip {type contact x1 x2 y} {
    global rail_height
    rect $type [expr {$x1 + 40}] $y [expr {$x2 - 40}] [expr {$y + $rail_height}]
    rect locali [expr {$x1 + 64}] [expr {$y + 36}] [expr {$x2 - 64}] [expr {$y + 70}]
    rect metal1 $x1 $y $x2 [expr {$y + $rail_height}]
    rect $contact [expr {$x1 + 80}] [expr {$y + 36}] [expr {$x2 - 80}] [expr {$y + 70}]
    rect viali [expr {$x1 + 80}] [expr {$y + 36}] [expr {$x2 - 80}] [expr {$y + 70}]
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
    global build nrow_order prow_order npitch ppitch edge track0 track_pitch
    global rail_height tap_gap input_ports output_ports device_sizes

    source [file join $build comparator_sizes.tcl]
    set nrow [expand_row $nrow_order]
    set prow [expand_row $prow_order]
    check_rows [concat $nrow $prow]
    lassign [place_row $nrow $npitch] nrow nend
    lassign [place_row $prow $ppitch] prow pend
    set width [expr {max($nend, $pend) + $edge}]

    set columns {}
    foreach f [concat $nrow $prow] {
        set columns [concat $columns [finger_columns $f]]
    }
    lassign [assign_tracks $columns $width] tracks ntracks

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

    # Tracks and stubs
    dict for {net info} $tracks {
        lassign $info k lo hi
        set yt [expr {$track0 + $k * $track_pitch}]
        dict set track_y $net $yt
        rect metal3 $lo [expr {$yt - 34}] $hi [expr {$yt + 34}]
    }
    foreach col $ncols {
        lassign $col x y net
        set yt [dict get $track_y $net]
        if {$yt >= $y} {
            rect metal2 [expr {$x - 28}] [expr {$y - 32}] [expr {$x + 28}] [expr {$yt + 37}]
        } else {
            rect metal2 [expr {$x - 28}] [expr {$yt - 37}] [expr {$x + 28}] [expr {$y + 32}]
        }
        centered via2 $x $yt 56 56
    }
    foreach col $pcols {
        lassign $col x y net
        set yt [dict get $track_y $net]
        rect metal4 [expr {$x - 34}] [expr {$yt - 36}] [expr {$x + 34}] [expr {$y + 36}]
        centered via3 $x $yt 64 64
    }

    # Ports
    foreach net $input_ports {
        set yt [dict get $track_y $net]
        port_label $net metal3 input signal 0 [expr {$yt - 34}] 68 [expr {$yt + 34}]
    }
    foreach net $output_ports {
        set yt [dict get $track_y $net]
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
