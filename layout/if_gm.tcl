namespace eval if_gm {
    variable centre 55.0            ;# vertical centre line of the cell
    variable width 110.0
    variable pitch_x 5.8            ;# npn13G2 pitch with shared substrate rings
    variable pitch_y 6.21
    variable columns 14             ;# 12 active and a dummy at each end
    variable rows 4
    variable array_x [expr {$centre - ($columns * $pitch_x + 0.5) / 2}]  ;# outer edge of the rings' Activ
    variable array_y 53.0
    variable offsets {-0.75 -0.25 0.25 0.75}  ;# emitter line of each array row within its column
    variable bank_y 10.5            ;# lowest resistor row
    variable bank_pitch 0.86        ;# EXTBlock of neighbouring rows abutted
    variable head 52.2              ;# resistor contact head from the centre line
    variable mos_y 4.6
    variable finger 0.88            ;# gate pitch of the MOS generator
    variable top 79.5
}

# DRAWING HELPERS
proc if_gm::um {value} {
    return [format %.3fum $value]
}

proc if_gm::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc if_gm::via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Via2 and Via3 stacked, with enough Metal3 between them for its minimum area
proc if_gm::stack {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
}

proc if_gm::place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc if_gm::pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc if_gm::column_x {column} {
    variable array_x
    variable pitch_x
    return [expr {$array_x + 3.15 + $pitch_x * $column}]
}

proc if_gm::row_y {row} {
    variable array_y
    variable pitch_y
    return [expr {$array_y + 3.13 + $pitch_y * $row}]
}

# Centre of the shared ring between column j-1 and column j.
proc if_gm::ring_x {j} {
    variable array_x
    variable pitch_x
    return [expr {$array_x + 0.25 + $pitch_x * $j}]
}

proc if_gm::bank_row_y {k} {
    variable bank_y
    variable bank_pitch
    return [expr {$bank_y + (47 - $k) * $bank_pitch}]
}

proc if_gm::draw {} {
    variable centre
    variable width
    variable pitch_x
    variable pitch_y
    variable columns
    variable rows
    variable array_y
    variable offsets
    variable head
    variable mos_y
    variable finger
    variable top

    if {[cellname list exists if_gm] ne 0} {
        error "if_gm is drawn already"
    }

    # DEVICES
    # Magic's npn13G2 fails the kit's deck, so the kit's own cell is read and kept as it is.
    if {[cellname list exists npn13G2] eq 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    set resistor [magic::gencell_makecell sg13g2::rsil w 0.5 l 104 guard 0 bar 0]
    set termination [magic::gencell_makecell sg13g2::rppd w 10 l 1.66 guard 0 bar 0]
    set tail [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.5 nf 60 \
                  guard 0 topc 1 botc 0 viasrc 100 viadrn 0 viagate 0]
    cellname create if_gm
    load if_gm -silent

    # ARRAY
    # Checkerboard of the two sides, so each side's centroid is the array's centre and every
    # row is its own mirror image with the sides exchanged.
    set left {P {} N {}}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [column_x $c]
            set y [row_y $r]
            if {$c == 0 || $c == $columns - 1} {
                place npn13G2 QD[expr {$r * 2 + ($c > 0) + 1}] $x $y
                continue
            }
            set side($r,$c) [expr {($r + $c) % 2 ? "P" : "N"}]
            if {$c < $columns / 2} {
                dict lappend left $side($r,$c) [list $r $c]
            }
        }
    }

    # Bank rows in pairs: a left-half device with its emitter head on the left, then its
    # mirror image, which is of the other side, with its head on the right. The left-half
    # devices run P N N P, so both sides have the same centroid in the bank too.
    set taken {P 0 N 0}
    set bank {}
    for {set j 0} {$j < 24} {incr j} {
        set want [expr {$j % 4 == 0 || $j % 4 == 3 ? "P" : "N"}]
        set device [lindex [dict get $left $want] [dict get $taken $want]]
        dict incr taken $want
        lassign $device r c
        lappend bank [list $r $c left] [list $r [expr {$columns - 1 - $c}] right]
    }

    set number {P 1 N 2}
    for {set k 0} {$k < 48} {incr k} {
        lassign [lindex $bank $k] r c end
        set s $side($r,$c)
        set n [dict get $number $s]
        dict incr number $s 2
        place npn13G2 Q$n [column_x $c] [row_y $r]
        place $resistor RE$n $centre [bank_row_y $k] 90
        set device_row($k) [list $r $c $end]
    }

    # SUBSTRATE TIES
    # Contacts along the shared rings tie the substrate within 3 um of every device.
    set bottom [expr {$array_y + 0.1}]
    set ceiling [expr {$array_y + $rows * $pitch_y + 0.5}]
    for {set j 0} {$j <= $columns} {incr j} {
        set x [ring_x $j]
        rect psc [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$ceiling - 0.1}]
    }
    rect psc [expr {[ring_x 0] - 0.15}] $bottom [expr {[ring_x $columns] + 0.15}] [expr {$bottom + 0.3}]
    rect psc [expr {[ring_x 0] - 0.15}] [expr {$ceiling - 0.4}] [expr {[ring_x $columns] + 0.15}] [expr {$ceiling - 0.1}]

    # VSS rails at both sides, joined under the tail and at the array's top and bottom
    foreach x [list 0 [expr {$width - 1.0}]] {
        rect m1 $x 1.0 [expr {$x + 1.0}] $ceiling
        rect psc [expr {$x + 0.35}] 1.1 [expr {$x + 0.65}] [expr {$ceiling - 0.1}]
    }
    rect m1 0 1.0 $width 1.6
    foreach y [list $array_y [expr {$ceiling - 0.5}]] {
        rect m1 0 $y [ring_x 0] [expr {$y + 0.5}]
        rect m1 [ring_x $columns] $y $width [expr {$y + 0.5}]
    }

    # Dummies: collector, base and emitter tied to the outer ring
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        foreach c [list 0 [expr {$columns - 1}]] j [list 0 $columns] {
            set x [column_x $c]
            rect m1 [expr {$x - 0.35}] [expr {$y - 1.25}] [expr {$x + 0.35}] [expr {$y + 1.26}]
            set ring [ring_x $j]
            rect m1 [expr {min($x, $ring)}] [expr {$y - 0.15}] [expr {max($x, $ring)}] [expr {$y + 0.15}]
        }
    }

    # COLLECTOR AND BASE TRACKS
    # Each row has two collector tracks above its devices and two base tracks below. The
    # sides take the upper or the lower track in turn from row to row, which balances
    # the two outputs' wiring.
    set track_left [expr {[ring_x 1] - 0.3}]
    set track_right [expr {[ring_x [expr {$columns - 1}]] + 0.3}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        foreach offset {2.35 1.35 -1.55 -2.25} {
            rect m2 $track_left [expr {$y + $offset - 0.18}] $track_right [expr {$y + $offset + 0.18}]
        }
        set upper [expr {$r % 2 ? "N" : "P"}]
        set collector_y(P,$r) [expr {$y + ($upper eq "P" ? 2.35 : 1.35)}]
        set collector_y(N,$r) [expr {$y + ($upper eq "N" ? 2.35 : 1.35)}]
        set base_y(P,$r) [expr {$y + ($upper eq "P" ? -1.55 : -2.25)}]
        set base_y(N,$r) [expr {$y + ($upper eq "N" ? -1.55 : -2.25)}]
        for {set c 1} {$c < $columns - 1} {incr c} {
            set x [column_x $c]
            set s $side($r,$c)
            rect m1 [expr {$x - 0.15}] [expr {$y + 1.02}] [expr {$x + 0.15}] [expr {$collector_y($s,$r) + 0.145}]
            via via1 $x $collector_y($s,$r)
            rect m1 [expr {$x - 0.15}] [expr {$base_y($s,$r) - 0.145}] [expr {$x + 0.15}] [expr {$y - 1.01}]
            via via1 $x $base_y($s,$r)
        }
    }

    # Grounded Metal2 over every horizontal ring, so each track has the same neighbours in
    # every row and the two sides end with equal capacitance.
    for {set r 0} {$r <= $rows} {incr r} {
        set y [expr {$array_y + 0.25 + $pitch_y * $r}]
        rect m2 $track_left [expr {$y - 0.18}] $track_right [expr {$y + 0.18}]
        for {set j 1} {$j < $columns} {incr j} {
            via via1 [ring_x $j] $y
        }
    }

    # OUTPUTS
    # Two mirrored spines on the centre line, up to the top edge where the quad takes them.
    set spine_bottom [expr {[row_y 0] + 1.35 - 0.18}]
    rect m3 [expr {$centre - 1.0}] $spine_bottom [expr {$centre - 0.4}] $top
    rect m3 [expr {$centre + 0.4}] $spine_bottom [expr {$centre + 1.0}] $top
    for {set r 0} {$r < $rows} {incr r} {
        via via2 [expr {$centre - 0.7}] $collector_y(P,$r)
        via via2 [expr {$centre + 0.7}] $collector_y(N,$r)
    }

    # INPUTS
    # Metal4 spines on the second ring from each end, down over the bank to the terminations.
    set input_x(P) [ring_x 1]
    set input_x(N) [ring_x [expr {$columns - 1}]]
    foreach s {P N} {
        set x $input_x($s)
        for {set r 0} {$r < $rows} {incr r} {
            stack $x $base_y($s,$r)
        }
        rect m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {[row_y [expr {$rows - 1}]] - 1.55 + 0.145}]
    }

    # EMITTER LINES
    # Metal3 from each emitter straight down to its own bank row, then Metal2 over that
    # resistor to its head.
    for {set k 0} {$k < 48} {incr k} {
        lassign $device_row($k) r c end
        set x [expr {[column_x $c] + [lindex $offsets $r]}]
        set y [bank_row_y $k]
        via via2 $x [row_y $r]
        rect m3 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [row_y $r]
        via via2 $x $y
        if {$end eq "left"} {
            rect m2 [expr {$centre - $head - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
            via via2 [expr {$centre + $head}] $y
            rect m2 [expr {$centre + $head}] [expr {$y - 0.145}] [expr {$centre + $head + 0.6}] [expr {$y + 0.145}]
        } else {
            rect m2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$centre + $head + 0.145}] [expr {$y + 0.145}]
            via via2 [expr {$centre - $head}] $y
            rect m2 [expr {$centre - $head - 0.6}] [expr {$y - 0.145}] [expr {$centre - $head}] [expr {$y + 0.145}]
        }
    }

    # TAIL
    # Both ends of the bank carry half of the tail current down to one bar above the MOS.
    set bank_top [expr {[bank_row_y 0] + 0.3}]
    foreach x [list [expr {$centre - $head}] [expr {$centre + $head}]] {
        rect m3 [expr {$x - 0.3}] 8.6 [expr {$x + 0.3}] $bank_top
    }
    rect m3 [expr {$centre - $head - 0.3}] 8.6 [expr {$centre + $head + 0.3}] 9.4

    # 60 fingers of 5 um make the 300 um of the schematic's 30 units. Even strips are
    # sources, tied down to the substrate ring. The generator's "source" vias land on the
    # odd strips, which are the drains here.
    # Its own guard ring sits 0.22 um from the gates once the bottom gate contacts are left
    # out (pSD.j), so the ring is drawn here, 0.33 um clear of the channel.
    place $tail MTAIL $centre $mos_y
    set first [expr {$centre - 30 * $finger}]
    set outer [expr {30 * $finger + 0.78}]
    set inner [expr {$outer - 0.3}]
    rect psc [expr {$centre - $outer}] [expr {$mos_y - 3.225}] [expr {$centre + $outer}] [expr {$mos_y - 2.925}]
    rect psc [expr {$centre - $outer}] [expr {$mos_y + 3.15}] [expr {$centre + $outer}] [expr {$mos_y + 3.45}]
    rect psc [expr {$centre - $outer}] [expr {$mos_y - 3.225}] [expr {$centre - $inner}] [expr {$mos_y + 3.45}]
    rect psc [expr {$centre + $inner}] [expr {$mos_y - 3.225}] [expr {$centre + $outer}] [expr {$mos_y + 3.45}]
    for {set i 0} {$i <= 60} {incr i} {
        set x [expr {$first + $finger * $i}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.15}] [expr {$mos_y - 3.0}] [expr {$x + 0.15}] [expr {$mos_y - 2.525}]
        } else {
            via via2 $x [expr {$mos_y + 1.5}]
        }
    }
    rect m3 [expr {$first - 0.2}] [expr {$mos_y + 1.2}] [expr {$centre - $first + $centre + 0.2}] [expr {$mos_y + 1.8}]
    foreach dx {-24 -12 0 12 24} {
        rect m3 [expr {$centre + $dx - 0.5}] [expr {$mos_y + 1.2}] [expr {$centre + $dx + 0.5}] 9.4
    }

    # Gates joined on Metal1, out on Metal2 to the VTAIL pin
    set gate_left [expr {$first + $finger / 2}]
    set gate_right [expr {2 * $centre - $gate_left}]
    set vtail_x [expr {$centre - 28.4}]
    rect m1 [expr {$gate_left - 0.23}] [expr {$mos_y + 2.545}] [expr {$gate_right + 0.23}] [expr {$mos_y + 2.705}]
    via via1 $gate_left [expr {$mos_y + 2.7}]
    rect m2 [expr {$vtail_x - 0.3}] 0 [expr {$vtail_x + 0.3}] [expr {$mos_y + 2.845}]
    rect m2 [expr {$vtail_x - 0.3}] [expr {$mos_y + 2.555}] $gate_left [expr {$mos_y + 2.845}]

    # TERMINATION
    # Magic leaves EXTBlock out of an rppd's GDS, so it is added here as a mask hint.
    set hints {}
    foreach s {P N} {
        set x $input_x($s)
        place $termination RT$s $x $mos_y
        stack $x [expr {$mos_y + 1.07}]
        foreach value [list [expr {$x - 5.18}] [expr {$mos_y - 1.44}] [expr {$x + 5.18}] [expr {$mos_y + 1.44}]] {
            lappend hints [um $value]
        }
    }
    property MASKHINTS_EXTBLOCK $hints
    set vbif_left [expr {$input_x(P) + 2.3}]
    set vbif_right [expr {$input_x(N) - 2.3}]
    foreach x [list $vbif_left $vbif_right] {
        via via2 $x [expr {$mos_y - 1.07}]
        rect m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$mos_y - 1.07 + 0.145}]
    }
    rect m3 [expr {$vbif_left - 0.3}] 0 [expr {$vbif_right + 0.3}] 0.6

    # PORTS
    pin OUTP metal3 [expr {$centre - 0.7}] [expr {$top - 0.2}]
    pin OUTN metal3 [expr {$centre + 0.7}] [expr {$top - 0.2}]
    pin IFP metal4 $input_x(P) 0.2
    pin IFN metal4 $input_x(N) 0.2
    pin VBIF metal3 $centre 0.3
    pin VTAIL metal2 $vtail_x 0.2
    pin VSS metal1 0.5 30.0
    pin VSS metal1 [expr {$width - 0.5}] 30.0
    pin TAIL metal3 $centre 9.0
    select clear
}

interp alias {} if_gm_draw {} if_gm::draw
