proc c1_draw {} {
    # SIZES
    set half_side 4.57          ;# C1A and C1B, 32.1 fF each
    set branch_side 11.49       ;# CA and CB, 200 fF each
    set corridor 7.0            ;# A and B run up at -/+ this x, over the quad's CP and CN exits
    set corridor_width 2.0
    set inner 9.0               ;# inner edge of the CA and CB plates
    set half_gap 0.3            ;# between the C1A and C1B plates, on each side of the centre line
    set bottom_margin 0.5       ;# below the CA and CB plates
    set strip 1.0               ;# Metal5 strip of M along the top edge
    set band_bottom 0.3         ;# Metal4 crossover bands
    set band_width 0.6
    set band_space 0.4
    set tab_width 1.0
    set landing_width 1.7       ;# Metal4 and Metal5 pad of each corridor's landing
    set landing_height 2.0
    set landing_cut 1.0         ;# side of its TopVia1 region
    set landing_space 0.4       ;# from the landing pad to the plates on either side
    set feed_width 2.0          ;# TopMetal1 feed from a landing into the top plates
    set feed_overlap 1.0        ;# of a feed over each top plate it joins
    set plate_margin 0.6        ;# the generator's Metal5 beyond the MIM
    set top_plate_inset 0.2     ;# the generator's TopMetal1 inside the MIM

    set saved_units [units]
    units microns
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        paint $layer
    }}
    set port_label {{name layer x1 y1 x2 y2 index} {
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        label $name c $layer
        port make $index
    }}
    load c1 -silent

    # FLOOR PLAN
    set half_plate [expr {$half_side + 2 * $plate_margin}]
    set branch_plate [expr {$branch_side + 2 * $plate_margin}]
    set top [expr {$bottom_margin + $branch_plate}]
    set low_band $band_bottom
    set high_band [expr {$low_band + $band_width + $band_space}]
    set row_bottom [expr {$high_band + $band_width + $band_space}]
    set centre_y [expr {$row_bottom + $half_plate / 2.0}]
    set tab_x [expr {$half_gap + $half_plate / 2.0}]
    set corridor_edge [expr {$corridor - $corridor_width / 2.0}]
    set landing_inner [expr {$half_gap + $half_plate + $landing_space}]
    set landing_outer [expr {$landing_inner + $landing_width}]
    if {$landing_outer + $landing_space > $inner + 0.001} {
        error "c1: no room for the corridor landings between C_1 and the branch plates"
    }
    if {$row_bottom + $half_plate + 2 * $plate_margin > $top - $strip} {
        error "c1: C_1 reaches the strip of M"
    }

    # CAPACITORS
    # C1A is left of the centre line with its top plate on A, C1B its mirror image with its top
    # plate on B. Every top plate (TopMetal1) is fed from its own side's corridor, and the bottom
    # plates of the two halves cross over to the far corridor on Metal4 below the row.
    box values [format %.3f [expr {-$half_gap - $half_plate}]] $row_bottom [format %.3f [expr {-$half_gap - $half_plate}]] $row_bottom
    magic::gencell sg13g2::cap_cmim C1A w $half_side l $half_side
    box values [format %.3f $half_gap] $row_bottom [format %.3f $half_gap] $row_bottom
    magic::gencell sg13g2::cap_cmim C1B w $half_side l $half_side
    box values [format %.3f [expr {-$inner - $branch_plate}]] $bottom_margin [format %.3f [expr {-$inner - $branch_plate}]] $bottom_margin
    magic::gencell sg13g2::cap_cmim CA w $branch_side l $branch_side
    box values [format %.3f $inner] $bottom_margin [format %.3f $inner] $bottom_margin
    magic::gencell sg13g2::cap_cmim CB w $branch_side l $branch_side

    # M
    # The strip joins the bottom plates of CA and CB along the top edge, well clear of C_1.
    apply $rect metal5 [expr {-$inner - $strip}] [expr {$top - $strip}] [expr {$inner + $strip}] $top

    # A AND B
    # Each corridor runs on Metal3 from the bottom edge to the top edge. Its landing climbs to
    # TopMetal1 between the C_1 and branch plates, at the height of C_1's centre.
    set top_plate_edge [expr {$plate_margin + $top_plate_inset}]
    set feed_inner [expr {$half_gap + $half_plate - $top_plate_edge - $feed_overlap}]
    set feed_outer [expr {$inner + $top_plate_edge + $feed_overlap}]
    foreach sign {-1 1} {
        set x [expr {$sign * $corridor}]
        apply $rect metal3 [expr {$x - $corridor_width / 2.0}] 0 [expr {$x + $corridor_width / 2.0}] $top

        set pad_x [expr {$sign * ($landing_inner + $landing_outer) / 2.0}]
        set cut_x [expr {$sign * ($corridor_edge + $landing_outer) / 2.0}]
        set pad_y1 [expr {$centre_y - $landing_height / 2.0}]
        set pad_y2 [expr {$centre_y + $landing_height / 2.0}]
        foreach layer {metal4 metal5} {
            apply $rect $layer [expr {$pad_x - $landing_width / 2.0}] $pad_y1 [expr {$pad_x + $landing_width / 2.0}] $pad_y2
        }
        foreach cut {via3 via4} {
            apply $rect $cut [expr {$cut_x - 0.35}] [expr {$pad_y1 + 0.3}] [expr {$cut_x + 0.35}] [expr {$pad_y2 - 0.3}]
        }
        apply $rect via5 [expr {$pad_x - $landing_cut / 2.0}] [expr {$centre_y - $landing_cut / 2.0}] [expr {$pad_x + $landing_cut / 2.0}] [expr {$centre_y + $landing_cut / 2.0}]

        set near [expr {$sign * $feed_inner}]
        set far [expr {$sign * $feed_outer}]
        apply $rect metal6 [expr {min($near, $far)}] [expr {$centre_y - $feed_width / 2.0}] [expr {max($near, $far)}] [expr {$centre_y + $feed_width / 2.0}]
    }

    # CROSSOVER
    # C1A's bottom plate (B) drops on a Metal5 tab to the low band and runs right to B's corridor;
    # C1B's (A) drops to the high band and runs left to A's. Both tabs reach the low band, so the
    # halves stay mirror images and differ only in the height of their band.
    foreach {sign y1} [list -1 $low_band 1 $high_band] {
        set x [expr {$sign * $tab_x}]
        set far [expr {-$sign * ($corridor + $corridor_width / 2.0)}]
        set y2 [expr {$y1 + $band_width}]
        apply $rect metal5 [expr {$x - $tab_width / 2.0}] $low_band [expr {$x + $tab_width / 2.0}] [expr {$row_bottom + $plate_margin}]
        apply $rect metal4 [expr {min($x - $tab_width / 2.0, $far)}] $y1 [expr {max($x + $tab_width / 2.0, $far)}] $y2
        apply $rect via4 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
        apply $rect via3 [expr {-$sign * $corridor - 0.7}] [expr {$y1 + 0.1}] [expr {-$sign * $corridor + 0.7}] [expr {$y2 - 0.1}]
    }

    # PORTS
    apply $port_label A metal3 [expr {-$corridor - $corridor_width / 2.0}] 0 [expr {-$corridor_edge}] 0.5 1
    apply $port_label B metal3 $corridor_edge 0 [expr {$corridor + $corridor_width / 2.0}] 0.5 2
    apply $port_label M metal5 -1.0 [expr {$top - 0.5}] 1.0 $top 3

    select clear
    units {*}$saved_units
}
