# UNITS

# Every distance is in Magic's internal unit of 5 nm.
set units_per_um 200

proc um_to_units {value} {
    return [expr {int(round($value * $::units_per_um))}]
}

proc units_to_um {value} {
    return [expr {$value / double($::units_per_um)}]
}

# KIT DEVICES

# One finger as the kit generator draws it without a guard ring. A kit that
# draws differently shows up in DRC and LVS.
set sd_offset 29            ;# gate edge to the center of a diffusion contact strip
set diff_overhang 58        ;# gate edge to the end of the diffusion
set ncenter 31              ;# nfet diffusion center under the cell origin
set pcenter 36              ;# pfet diffusion center over the cell origin
set ngate_pad 32            ;# nfet diffusion top to its gate contact metal1
set pgate_pad 41            ;# pfet diffusion bottom to its gate contact metal1

# CONTACTS, VIAS AND PADS

# Magic draws a contact or via as the cut with its metal enclosure.
set contact_size 34         ;# licon and mcon, 0.17 um
set via1_size 52            ;# 0.26 um square
set via2_size 56            ;# 0.28 um square
set via3_size 64            ;# 0.32 um square
set metal1_pad_width 52     ;# metal1 under a via1, 0.26 um
set metal1_pad_height 64    ;# 0.32 um
set metal2_width 56         ;# stubs, jogs and via pads, 0.28 um
set metal2_pad_height 74    ;# 0.37 um
set metal3_width 68         ;# tracks and pads, 0.34 um
set metal3_pad_length 144   ;# 0.72 um, for the 0.24 um2 minimum area at metal3_width
set metal4_width 68         ;# stubs and shields, 0.34 um
set strap_width 46          ;# metal1 from a contact strip to its rail, 0.23 um

set metal1_pad_half_width [expr {$metal1_pad_width / 2}]
set metal1_pad_half_height [expr {$metal1_pad_height / 2}]
set metal2_half_width [expr {$metal2_width / 2}]
set metal2_pad_half_height [expr {$metal2_pad_height / 2}]
set track_half_width [expr {$metal3_width / 2}]
set metal4_half_width [expr {$metal4_width / 2}]
set strap_half_width [expr {$strap_width / 2}]

# SPACINGS AND EXTENSIONS

set metal3_space 60         ;# 0.30 um, also between tracks that share a row
set block_margin 30         ;# diffusion end to the edge of a device block, so blocks clear 0.27 um
set row_space 260           ;# least nfet diffusion top to pfet diffusion bottom
set stub_end 32             ;# metal2 stub past the center of its device via
set metal4_end 36           ;# metal4 past the center of its via3
set track_overhang 40       ;# track end past its outermost via
set strap_overlap 20        ;# strap into its rail
set strap_device_overlap 10 ;# strap into the diffusion of its finger
set tap_inset 40            ;# strip end to the tap diffusion
set tap_local_inset 64      ;# strip end to the local interconnect
set tap_contact_inset 80    ;# strip end to the contacts
set nwell_overhang 40       ;# nwell over the top of the n-tap
set nwell_margin 120        ;# pfet diffusion bottom to the nwell edge
set port_length 68          ;# port label box along its track or rail
