set layout [file dirname [file normalize [info script]]]
foreach part {rules place draw rows mirrored_cell write comparator_cell cdac_cell} {
    source [file join $layout $part.tcl]
}
set build [file join [pwd] build layout]

set ptap_nwell_space 26    ;# 0.13 um, the comparator's ground tap to the cdac's n-well
set input_reach 140         ;# comparator edge to the top plate's via3 onto its input track

# Each top plate meets its comparator input at the end where the input takes
# the lower row of its crossover pair.
set inputs {TOPP {INP left} TOPN {INN right}}

# Ports of the parts that the front end does not take: the comparator's
# inputs and the cdac's top plates are inner nets, and the comparator's rails
# are joined to the cdac's, whose labels serve.
set inner_ports {comparator {INP INN VDD VSS} cdac {TOPP TOPN}}

proc build_frontend {comparator cdac} {
    global cell_ports ptap_nwell_space input_reach inputs inner_ports port_length nwell_overhang
    global rail_height track_overhang metal2_half_width metal2_pad_half_height metal4_half_width

    set width [dict get $cdac width]
    set center [dict get $cdac center]

    open_cell phase_frontend

    # PLACEMENT

    # The comparator sits over the cdac on its center line, so the two
    # inputs are the mirror image of each other about the cdac's.
    set x0 [expr {$center - [dict get $comparator center]}]
    set y0 [expr {[dict get $cdac height] + $nwell_overhang + $ptap_nwell_space}]
    box values 0 0 0 0
    getcell cdac child 0 0 parent 0 0
    box values 0 0 0 0
    getcell comparator child 0 0 parent $x0 $y0
    set offsets [dict create cdac {0 0} comparator [list $x0 $y0]]

    # TOP PLATES

    # From each jog of the cdac out along the array top, up past the reset
    # cell's rails and onto a piece of the input track beyond the comparator's
    # edge. Nothing else of the front end runs at the jogs' height.
    set comparator_width [dict get $comparator width]
    set wires {}
    dict for {top input} $inputs {
        lassign $input net end
        lassign [dict get [dict get $cdac jogs] $top] bar column jog
        if {$end eq "left"} {
            set edge $x0
            set xv [expr {$x0 - $input_reach}]
            set lo [expr {$xv - $track_overhang}]
            set hi [expr {$x0 + $port_length}]
        } else {
            set edge [expr {$x0 + $comparator_width}]
            set xv [expr {$edge + $input_reach}]
            set lo [expr {$edge - $port_length}]
            set hi [expr {$xv + $track_overhang}]
        }
        set yt [expr {$y0 + [track_at [dict get $comparator segments] $net [expr {$edge - $x0}]]}]
        span metal4 $xv $bar $jog $metal4_half_width $metal4_half_width
        metal4_stub $xv $jog $yt
        track $lo $hi $yt
        box values [expr {$xv - $metal4_half_width}] [expr {$jog - $metal4_half_width}] \
            [expr {$xv + $metal4_half_width}] [expr {$jog + $metal4_half_width}]
        label $top center metal4
        dict set wires $top [list $bar $xv $jog $yt]
    }
    if {[dict get $wires TOPP] ne [lmap value [dict get $wires TOPN] index {0 1 2 3} {
        expr {$index < 2 ? 2 * $center - $value : $value}
    }]} {
        error "the top-plate wires are not mirror images"
    }

    # RESET RAILS

    # The reset cell's rails and VCM track reach the bay on the left only.
    # Their mirror image on the right makes the two top-plate wires cross the
    # same nets, and carries the comparator's supplies there as on the left.
    set reset_x [dict get $cdac reset_x]
    set ground_y [dict get $cdac reset_y]
    set power_y [expr {$ground_y + [dict get $cdac reset_ptap]}]
    foreach y [list $ground_y $power_y] {
        rect metal1 [expr {2 * $center - $reset_x - $rail_height}] $y $width [expr {$y + $rail_height}]
    }
    lassign [dict get $cdac vcm_track] lo hi y
    track [expr {2 * $center - $hi}] [expr {2 * $center - $lo}] $y

    # SUPPLIES

    # Ground drops on metal2 from the comparator's rail to the reset rail,
    # across the cdac's top power rail, and power runs on metal1 around the
    # ends, clear of the top-plate wires. Both are drawn at both ends.
    set comparator_power [expr {$y0 + [dict get $comparator ptap]}]
    set power_top [expr {$comparator_power + $rail_height}]
    foreach side {-1 1} {
        set x [expr {$center + $side * $comparator_width / 4}]
        set y1 [expr {$ground_y + $rail_height / 2}]
        set y2 [expr {$y0 + $rail_height / 2}]
        metal1_via $x $y1
        metal1_via $x $y2
        rect metal2 [expr {$x - $metal2_half_width}] [expr {$y1 - $metal2_pad_half_height}] \
            [expr {$x + $metal2_half_width}] [expr {$y2 + $metal2_pad_half_height}]
        set outer [expr {$side < 0 ? 0 : $width}]
        set inner [expr {$center + $side * ($center - $rail_height)}]
        set rail_end [expr {$center + $side * ([dict get $comparator center] - $port_length)}]
        rect metal1 [expr {min($outer, $inner)}] $power_y [expr {max($outer, $inner)}] $power_top
        rect metal1 [expr {min($outer, $rail_end)}] $comparator_power [expr {max($outer, $rail_end)}] $power_top
    }

    # PORTS

    # Each part's port is painted and labelled again in the top cell.
    foreach part {cdac comparator} {
        lassign [dict get $offsets $part] dx dy
        foreach port [dict get $cell_ports $part] {
            lassign $port net layer class use x1 y1 x2 y2
            if {$net in [dict get $inner_ports $part]} {
                continue
            }
            rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            port_label $net $layer $class $use [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
    }

    set height [expr {$y0 + [dict get $comparator height]}]
    lassign [dict get $wires TOPP] bar xv jog yt
    set length [expr {abs($bar - $xv) + $yt - $jog}]
    puts "phase_frontend: [format %.2f [units_to_um $width]] x [format %.2f [units_to_um $height]] um,\
        top-plate wires [format %.2f [units_to_um $length]] um from the jogs"
}

if {[catch {
    source [file join $build phase_frontend_sizes.tcl]
    open_directory [file join $build phase_frontend]
    uplevel #0 [dict get $part_sizes comparator]
    set comparator [draw_comparator]
    uplevel #0 [dict get $part_sizes cdac]
    set cdac [draw_cdac]
    build_frontend $comparator $cdac
    write_cell phase_frontend [file join $build phase_frontend.gds]
} message]} {
    puts stderr "phase_frontend.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
