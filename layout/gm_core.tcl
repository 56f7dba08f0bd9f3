# Magic batch script: `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gm_core.tcl`
# from the repository's root (`make layout`), writing build/layout/gm_core.gds.
drc off
gds datestamp 0
source layout/if_gm.tcl
source layout/quad.tcl
source layout/c1.tcl

# FLOOR PLAN
# if_gm at the origin, the quad centred over its outputs, c1 on the quad's collectors.
set centre 55.0          ;# if_gm's vertical centre line
set gm_top 79.5
set width 110.0
set quad_y 94.9          ;# quad origin (its device row): its bottom edge 11.4 below, 4 um over if_gm
set c1_y [expr {$quad_y + 9.0}]
set jog_y1 81.2          ;# OUTP/OUTN to EP/EN, on Metal3
set jog_y2 82.0

if_gm_draw
quad_draw
c1_draw
load gm_core -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
proc place {cell name x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell child 0 0
    identify $name
}

# BLOCKS
place if_gm xgm 0 0
place quad xquad $centre $quad_y
place c1 xc1 $centre $c1_y

# EMITTER JOGS
# OUTP (x 54.0-54.6) to EP (quad x -6.4..-5.2), OUTN to EN as its mirror image.
foreach {out_x1 out_x2 e_x1 e_x2} [list 54.0 54.6 [expr {$centre - 6.4}] [expr {$centre - 5.2}] \
                                        55.4 56.0 [expr {$centre + 5.2}] [expr {$centre + 6.4}]] {
    rect metal3 $out_x1 $gm_top $out_x2 $jog_y2
    rect metal3 [expr {min($out_x1, $e_x1)}] $jog_y1 [expr {max($out_x2, $e_x2)}] $jog_y2
    rect metal3 $e_x1 $jog_y1 $e_x2 [expr {$quad_y - 11.4}]
}
rect metal3 [expr {$centre - 6.4}] $jog_y1 [expr {$centre - 5.2}] $jog_y2
label EP c metal3
rect metal3 [expr {$centre + 5.2}] $jog_y1 [expr {$centre + 6.4}] $jog_y2
label EN c metal3

# LO BASES
# The quad's Metal1 base pins go up one layer and out to the core's sides.
set base_y1 [expr {$quad_y - 4.6}]
set base_y2 [expr {$quad_y - 3.4}]
set quad_edge 29.45
foreach {side sign} {left -1 right 1} {
    set x_pin [expr {$centre + $sign * $quad_edge}]
    set x_in [expr {$x_pin - $sign * 0.5}]
    rect via1 [expr {min($x_pin, $x_in) + 0.1}] [expr {$base_y1 + 0.3}] [expr {max($x_pin, $x_in) - 0.1}] [expr {$base_y2 - 0.3}]
    set x_edge [expr {$side eq "left" ? 0.0 : $width}]
    rect metal2 [expr {min($x_edge, $x_in)}] $base_y1 [expr {max($x_edge, $x_in)}] $base_y2
}
pin BP metal2 0.0 $base_y1 0.5 $base_y2 3
pin BN metal2 [expr {$width - 0.5}] $base_y1 $width $base_y2 4

# SUBSTRATE
# The quad's ring grid (Metal1 at its upper horizontal run) joins if_gm's VSS rails.
set ring_y1 [expr {$quad_y + 3.08}]
set ring_y2 [expr {$quad_y + 3.58}]
rect metal1 0.0 $ring_y1 [expr {$centre - 29.0}] $ring_y2
rect metal1 [expr {$centre + 29.0}] $ring_y1 $width $ring_y2
rect metal1 0.0 78.0 1.0 $ring_y2
rect metal1 [expr {$width - 1.0}] 78.0 $width $ring_y2

# CORE TOP
# CP and CN run on up c1's Metal3 corridors to the core's top edge, CM on Metal5 between them.
set c1_top [expr {$c1_y + 13.19}]
set top [expr {$c1_top + 2.0}]
rect metal3 [expr {$centre - 8.0}] $c1_top [expr {$centre - 6.0}] $top
rect metal3 [expr {$centre + 6.0}] $c1_top [expr {$centre + 8.0}] $top
rect metal5 [expr {$centre - 1.0}] $c1_top [expr {$centre + 1.0}] $top
pin CP metal3 [expr {$centre - 8.0}] [expr {$top - 0.5}] [expr {$centre - 6.0}] $top 5
pin CN metal3 [expr {$centre + 6.0}] [expr {$top - 0.5}] [expr {$centre + 8.0}] $top 6
pin CM metal5 [expr {$centre - 1.0}] [expr {$top - 0.5}] [expr {$centre + 1.0}] $top 7

# PORTS OF THE BLOCKS BELOW
pin IFP metal4 19.9 0.0 20.5 0.5 1
pin IFN metal4 89.5 0.0 90.1 0.5 2
pin VBIF metal3 22.2 0.0 87.8 0.6 8
pin VTAIL metal2 26.3 0.0 26.9 0.5 9
pin VSS metal1 0.0 30.0 1.0 31.0 10

# OUTPUT
select top cell
puts "gm_core bounding box: [box values]"
file mkdir build/layout
gds write build/layout/gm_core.gds
quit -noprompt
