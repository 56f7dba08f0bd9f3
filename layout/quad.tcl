proc quad_draw {} {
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

    # KIT TRANSISTOR
    # Magic's own npn generator writes GDS that the kit's deck refuses, so the kit's cell is used as drawn.
    if {[cellname list exists npn13G2] eq 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    load quad -silent

    # FLOOR PLAN
    # At a pitch of 5.8 um neighbouring substrate rings of the kit cell coincide.
    set pitch 5.8
    set order {dummy A1 B1 C1 D1 D2 C2 B2 A2 dummy}
    set terminals {A {EP BP CP} B {EP BN CN} C {EN BN CP} D {EN BP CN}}
    set ring_outer 3.15
    set ring_bottom -3.13
    set ring_top 3.58
    set half_row [expr {4.5 * $pitch + $ring_outer}]
    set edge [expr {$half_row + 0.2}]
    set top_edge 9.0
    set bottom_edge -11.4
    set riser 0.6
    set bus_end [expr {3.5 * $pitch + $riser}]
    set collector_exit 7.0
    set emitter_exit 5.8

    # Each pair swaps tracks at the centre line: the first net runs on the upper track left of it
    # and on the lower track right of it, the second the other way round, so the two nets of a
    # pair are mirror images and meet the same neighbours.
    set collector_tracks {{6.6 8.2} {4.4 6.0}}
    set base_tracks {{-4.6 -3.4} {-6.2 -5.0}}
    set emitter_tracks {{-8.2 -6.6} {-10.4 -8.8}}
    set pairs [list \
        [list metal3 metal4 via3 {*}$collector_tracks CP CN] \
        [list metal1 metal2 via1 {*}$base_tracks BP BN] \
        [list metal2 metal3 via2 {*}$emitter_tracks EN EP]]
    set collector_top [lindex $collector_tracks 0 1]
    set base_bottom [lindex $base_tracks 1 0]
    set emitter_bottom [lindex $emitter_tracks 1 0]
    set track [dict create]
    foreach pair $pairs {
        lassign $pair layer bridge cut upper lower first second
        dict set track $first [list $upper $lower]
        dict set track $second [list $lower $upper]
    }

    # DEVICES
    for {set i 0} {$i < 10} {incr i} {
        set name [lindex $order $i]
        set x [expr {($i - 4.5) * $pitch}]
        set side [expr {$x < 0 ? 0 : 1}]
        box values [format %.3f $x] 0 [format %.3f $x] 0
        getcell npn13G2 child 0 0
        if {$name eq "dummy"} {
            # One Metal1 plate shorts C, B and E to the ring, so LVS drops the dummy.
            identify QDUMMY$i
            apply $rect metal1 [expr {$x - $ring_outer}] $ring_bottom [expr {$x + $ring_outer}] $ring_top
            continue
        }
        identify Q$name
        lassign [dict get $terminals [string index $name 0]] emitter base collector

        # collector: Metal2 riser through both collector tracks
        apply $rect via1 [expr {$x - $riser}] 1.03 [expr {$x + $riser}] 1.23
        apply $rect metal2 [expr {$x - $riser}] 1.03 [expr {$x + $riser}] $collector_top
        lassign [lindex [dict get $track $collector] $side] y1 y2
        apply $rect via2 [expr {$x - $riser}] [expr {$y1 + 0.1}] [expr {$x + $riser}] [expr {$y2 - 0.1}]

        # base: Metal2 riser through both base tracks
        apply $rect via1 [expr {$x - $riser}] -1.24 [expr {$x + $riser}] -1.04
        apply $rect metal2 [expr {$x - $riser}] $base_bottom [expr {$x + $riser}] -1.04
        lassign [lindex [dict get $track $base] $side] y1 y2
        apply $rect via1 [expr {$x - $riser}] [expr {$y1 + 0.1}] [expr {$x + $riser}] [expr {$y2 - 0.1}]

        # emitter: Metal3 riser from the kit's Metal2 pad through both emitter tracks
        apply $rect via2 [expr {$x - $riser}] -0.6 [expr {$x + $riser}] 0.6
        apply $rect metal3 [expr {$x - $riser}] $emitter_bottom [expr {$x + $riser}] 0.6
        lassign [lindex [dict get $track $emitter] $side] y1 y2
        apply $rect via2 [expr {$x - $riser}] [expr {$y1 + 0.1}] [expr {$x + $riser}] [expr {$y2 - 0.1}]
    }

    # SUBSTRATE TIES
    # Contacts and Metal1 on the kit's ring make it a tie around every device, so the ring grid is VSS.
    # horizontal runs of the ring
    foreach y [list [expr {$ring_bottom + 0.25}] [expr {$ring_top - 0.25}]] {
        apply $rect psd -$half_row [expr {$y - 0.25}] $half_row [expr {$y + 0.25}]
        apply $rect metal1 -$half_row [expr {$y - 0.25}] $half_row [expr {$y + 0.25}]
        for {set j 0} {$j < 10} {incr j} {
            set x [expr {($j - 5) * $pitch}]
            apply $rect psc [expr {$x + 0.5}] [expr {$y - 0.08}] [expr {$x + $pitch - 0.5}] [expr {$y + 0.08}]
        }
    }

    # vertical runs, shared by neighbours
    for {set j 0} {$j <= 10} {incr j} {
        set x [expr {($j - 5) * $pitch}]
        apply $rect psd [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $ring_top
        apply $rect metal1 [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $ring_top
        apply $rect psc [expr {$x - 0.08}] [expr {$ring_bottom + 0.73}] [expr {$x + 0.08}] [expr {$ring_top - 0.73}]
    }

    # VSS to the top edge between D1 and D2, where c1's tie lands
    apply $rect metal1 -0.5 $ring_top 0.5 $top_edge

    # TRACKS
    foreach pair $pairs {
        lassign $pair layer bridge cut upper lower
        lassign $upper u1 u2
        lassign $lower l1 l2
        set outer [expr {$layer eq "metal1" ? $edge : $bus_end}]

        # first net: upper left, jog, lower right
        apply $rect $layer -$outer $u1 0.4 $u2
        apply $rect $layer -0.4 $l1 0.4 $u2
        apply $rect $layer -0.4 $l1 $bus_end $l2

        # second net: lower left, bridge one layer up, upper right
        apply $rect $layer -$bus_end $l1 -0.9 $l2
        apply $rect $layer 0.9 $u1 $outer $u2
        apply $rect $bridge -1.7 $l1 -0.9 $u2
        apply $rect $bridge -1.7 $u1 1.7 $u2
        apply $rect $cut -1.6 [expr {$l1 + 0.1}] -1.0 [expr {$l2 - 0.1}]
        apply $rect $cut 1.0 [expr {$u1 + 0.1}] 1.6 [expr {$u2 - 0.1}]
    }

    # EXITS
    # CP and CN leave upward on Metal3 and keep a straight path to the top of the core.
    lassign [lindex $collector_tracks 0] y1 y2
    foreach x [list -$collector_exit $collector_exit] {
        apply $rect metal3 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $top_edge
    }
    lassign [lindex $emitter_tracks 1] y1 y2
    foreach x [list -$emitter_exit $emitter_exit] {
        apply $rect metal3 [expr {$x - $riser}] $bottom_edge [expr {$x + $riser}] $y2
        apply $rect via2 [expr {$x - $riser}] [expr {$y1 + 0.1}] [expr {$x + $riser}] [expr {$y2 - 0.1}]
    }

    # PORTS
    apply $port_label EP metal3 [expr {-$emitter_exit - $riser}] $bottom_edge [expr {-$emitter_exit + $riser}] [expr {$bottom_edge + 0.5}] 1
    apply $port_label EN metal3 [expr {$emitter_exit - $riser}] $bottom_edge [expr {$emitter_exit + $riser}] [expr {$bottom_edge + 0.5}] 2
    lassign [lindex $base_tracks 0] y1 y2
    apply $port_label BP metal1 -$edge $y1 [expr {-$edge + 0.5}] $y2 3
    apply $port_label BN metal1 [expr {$edge - 0.5}] $y1 $edge $y2 4
    apply $port_label CP metal3 [expr {-$collector_exit - 1.0}] [expr {$top_edge - 0.5}] [expr {-$collector_exit + 1.0}] $top_edge 5
    apply $port_label CN metal3 [expr {$collector_exit - 1.0}] [expr {$top_edge - 0.5}] [expr {$collector_exit + 1.0}] $top_edge 6
    apply $port_label VSS metal1 -0.5 [expr {$top_edge - 0.5}] 0.5 $top_edge 7

    select clear
    units {*}$saved_units
}
