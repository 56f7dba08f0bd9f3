proc c1_draw {} {
    # SIZES
    set c1_side 7.1             ;# C_1, 76.7 fF, retuned on the extracted typical
    set branch_side 11.49       ;# CA and CB, 200 fF each
    set rm_width 2.0            ;# RM, 25 ohm
    set rm_length 5.86
    set corridor 7.0            ;# A and B run up at -/+ this x, over the quad's CP and CN exits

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
    # The generator's Metal5 bottom plate reaches 0.6 um beyond the MIM on every side.
    set c1_plate [expr {$c1_side + 1.2}]
    set branch_plate [expr {$branch_side + 1.2}]
    set row_bottom 1.0
    set inner [expr {$corridor + 2.0}]
    set top [expr {$row_bottom + $branch_plate}]
    set strip_bottom [expr {$row_bottom + $c1_plate + 1.2}]
    if {$top - $strip_bottom < 1.0} {
        error "c1: C_1 of $c1_side um leaves no room for the Metal5 strip of M above it"
    }
    set centre_y [expr {$row_bottom + $c1_plate / 2.0}]

    # CAPACITORS
    # The top plate (TopMetal1) of every MIM is on A or B and the bottom plate (Metal5) of CA and
    # CB is M, so CA and CB are mirror images. C_1 has its top plate on A and its bottom on B.
    box values [format %.3f [expr {-$c1_plate / 2.0}]] $row_bottom [format %.3f [expr {-$c1_plate / 2.0}]] $row_bottom
    magic::gencell sg13g2::cap_cmim C1 w $c1_side l $c1_side
    box values [format %.3f [expr {-$inner - $branch_plate}]] $row_bottom [format %.3f [expr {-$inner - $branch_plate}]] $row_bottom
    magic::gencell sg13g2::cap_cmim CA w $branch_side l $branch_side
    box values [format %.3f $inner] $row_bottom [format %.3f $inner] $row_bottom
    magic::gencell sg13g2::cap_cmim CB w $branch_side l $branch_side

    # M joins the bottom plates of CA and CB above C_1. The strip keeps 1.2 um from C_1's bottom
    # plate (B), so B couples to M little more than A does.
    apply $rect metal5 [expr {-$inner - 0.5}] $strip_bottom [expr {$inner + 0.5}] $top

    # A AND B
    # Each corridor runs on Metal3 from the bottom edge to the top edge and climbs to TopMetal1 at
    # the height of C_1's centre.
    foreach sign {-1 1} {
        set x [expr {$sign * $corridor}]
        apply $rect metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $top
        apply $rect via3 [expr {$x - 0.8}] [expr {$centre_y - 0.8}] [expr {$x + 0.8}] [expr {$centre_y + 0.8}]
        apply $rect via4 [expr {$x - 0.8}] [expr {$centre_y - 0.8}] [expr {$x + 0.8}] [expr {$centre_y + 0.8}]
        apply $rect metal5 [expr {$x - 1.0}] [expr {$centre_y - 1.0}] [expr {$x + 1.0}] [expr {$centre_y + 1.0}]
        apply $rect via5 [expr {$x - 0.5}] [expr {$centre_y - 0.5}] [expr {$x + 0.5}] [expr {$centre_y + 0.5}]
    }

    # TopMetal1 from A's landing into CA and C_1, and from B's landing into CB
    set c1_top_plate [expr {$c1_side / 2.0 - 1.0}]
    set branch_top_plate [expr {$inner + 1.8}]
    apply $rect metal6 -$branch_top_plate [expr {$centre_y - 1.0}] -$c1_top_plate [expr {$centre_y + 1.0}]
    apply $rect metal6 [expr {$corridor - 1.0}] [expr {$centre_y - 1.0}] $branch_top_plate [expr {$centre_y + 1.0}]

    # C_1's bottom plate reaches B's landing on Metal5
    apply $rect metal5 [expr {$c1_plate / 2.0 - 0.5}] [expr {$centre_y - 1.0}] [expr {$corridor - 0.9}] [expr {$centre_y + 1.0}]

    # RM
    # RM stands on the centre line under C_1 and the strip, M at its top end and VSS at its foot.
    # The generator centres each contact 0.2 um beyond the body and ends the poly 0.35 um beyond it,
    # and the placement below relies on both.
    set m_y [expr {($strip_bottom + $top) / 2.0}]
    set rm_centre [expr {$m_y - $rm_length / 2.0 - 0.2}]
    set vss_y [expr {$rm_centre - $rm_length / 2.0 - 0.2}]
    box values [format %.3f [expr {-$rm_width / 2.0}]] [format %.3f [expr {$rm_centre - $rm_length / 2.0 - 0.35}]] \
        [format %.3f [expr {-$rm_width / 2.0}]] [format %.3f [expr {$rm_centre - $rm_length / 2.0 - 0.35}]]
    magic::gencell sg13g2::rsil RM w $rm_width l $rm_length guard 0 bar 0
    set landing [expr {$rm_width / 2.0 - 0.07}]
    apply $rect metal2 -$landing [expr {$m_y - 0.4}] $landing [expr {$m_y + 0.4}]
    foreach cut {via2 via3 via4} {
        apply $rect $cut -0.6 [expr {$m_y - 0.3}] 0.6 [expr {$m_y + 0.3}]
    }

    # SUBSTRATE TIE
    apply $rect metal1 -0.5 0 0.5 $vss_y
    apply $rect psd -1.5 0.2 1.5 0.7
    apply $rect metal1 -1.5 0.2 1.5 0.7
    apply $rect psc -1.3 0.37 1.3 0.53

    # PORTS
    apply $port_label A metal3 [expr {-$corridor - 1.0}] 0 [expr {-$corridor + 1.0}] 0.5 1
    apply $port_label B metal3 [expr {$corridor - 1.0}] 0 [expr {$corridor + 1.0}] 0.5 2
    apply $port_label VSS metal1 -0.5 0 0.5 0.5 3

    select clear
    units {*}$saved_units
}
