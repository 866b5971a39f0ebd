# COMPARATOR

# Draws the comparator as the cell "comparator" in the current directory, from
# device_sizes and device_table as its sizes set them. The plan and spacings
# are globals that the mirrored cell's planner reads.
proc draw_comparator {} {
    uplevel #0 {
        # LAYOUT NETLIST

        # The devices come from sizing/schematic.py through layout/sizes_tcl.py, with
        # dotted hierarchical names.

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
        # ABBA from the outer end.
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

        # Inputs are labelled at the left edge and outputs at the right.
        set input_ports {INP INN CLK EN IBIAS}
        set output_ports {OUTP OUTN}
        set power_rail VDD
        set ground_rail VSS

        # Track rows from the nfet row up, by the first net of each pair. The static
        # nets separate the clocks from the input, preamplifier and output pairs.
        set track_order {
            pre.sink pre.tail INP IBIAS pan EN CLK clkb OUTP latn lat.xn lat.tail
            resetb_nand.mid reset resetb norp.mid
        }

        # SPACINGS

        set npitch 88           ;# metal2 stubs of the nfet row
        set ppitch 140          ;# metal4 stubs and metal3 pads of the pfet row
        set track_pitch 132
        set track0 60           ;# lowest track center over the cell bottom
        set rail_height 106
        set tap_gap 80          ;# tap diffusion to device diffusion
        set edge 60             ;# cell edge to the outermost device block
        set side_gap 200        ;# mirrored core to the unpaired devices at its ends
        set twist_offset 80     ;# center line to the jogs of a track crossover

        # The center gaps are wider than the crossovers need. The two paths of a
        # crossover are on different layers, and stubs close to them would couple
        # unequally into the two nets of a pair.
        set ngap 300            ;# center line to the nearest nfet block
        set pgap 300            ;# center line to the nearest pfet block
    }
    return [draw_mirrored_cell comparator]
}
