# ramp_core drawn with the kit's device generators; `make layout` runs it in batch
# and writes build/layout/ramp_core.gds.

set gds_file build/layout/ramp_core.gds
file mkdir [file dirname $gds_file]

drc off
snap internal
load ramp_core -force

# The generators report a parameter out of range on stderr and then draw something
# else, so every message they print during a call stops the script.
rename puts kit_puts
proc puts {args} {
    if {[lindex $args end-1] eq "stderr"} {
        lappend ::generator_messages [lindex $args end]
    }
    kit_puts {*}$args
}

proc fail {message} {
    kit_puts stderr "ramp_core.tcl: $message"
    exit 1
}

# mirror about x = 0
#
# The core is drawn mirror-symmetric about x = 0, P side left. While ::mirror is set, every
# shape, device and label is drawn twice, the second time at -x with its P net named after
# the N twin. Shapes of shared nets are drawn symmetric, so their second copy lands on the
# first. Only the input-pair crossings, the CF lines and the Ci quad are drawn with it off.

set mirror 1
set shared_nets {VSS VDD TAIL VBN VBP VBNC VBPC CMC1 CMC2}
array set twin_of {
    AP AN SP SN FP FN TP TN B1P B1N B2P B2N O1P O1N OP ON XP XN YP YN ZP ZN
}
foreach {p n} [array get twin_of] {
    set twin_of($n) $p
}

proc twin {net} {
    if {[info exists ::twin_of($net)]} {
        return $::twin_of($net)
    }
    return $net
}

proc unmirrored {body} {
    set saved $::mirror
    set ::mirror 0
    uplevel 1 $body
    set ::mirror $saved
}

# drawing primitives, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$::mirror} {
        box [um [expr {-$x2}]] [um $y1] [um [expr {-$x1}]] [um $y2]
        paint $layer
    }
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width/2.}] [expr {$y - $height/2.}] [expr {$x + $width/2.}] [expr {$y + $height/2.}]
}

# via1 on a vertical metal1 stripe, or on a horizontal pad when flat
proc via1 {x y {flat 0}} {
    if {$flat} {
        patch m1 $x $y 0.43 0.26
    } else {
        patch m1 $x $y 0.26 0.43
    }
    patch m2 $x $y 0.26 0.43
    patch via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    patch m2 $x $y 0.32 0.5
    patch m3 $x $y 0.5 0.5
    patch via2 $x $y 0.32 0.32
}

proc via3 {x y} {
    patch m3 $x $y 0.5 0.5
    patch m4 $x $y 0.5 0.5
    patch via3 $x $y 0.4 0.4
}

proc via4 {x y} {
    patch m4 $x $y 1.42 1.42
    patch m5 $x $y 1.6 1.6
    patch via4 $x $y 1.18 1.18
}

proc port_label {name layer x y} {
    set places [list $name $x]
    if {$::mirror && ($x != 0 || [twin $name] ne $name) && $name ni $::shared_nets} {
        lappend places [twin $name] [expr {-$x}]
    }
    foreach {net place} $places {
        box [um [expr {$place - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$place + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c $layer
        port make
    }
}

proc generate {name type x y arguments} {
    box [um $x] [um $y] [um $x] [um $y]
    set ::generator_messages {}
    magic::gencell sky130::$type $name {*}$arguments
    if {[llength $::generator_messages]} {
        fail "$name: [join $::generator_messages {; }]"
    }
}

# The twin is placed so that its bounding box is the mirror of the first, then flipped in place.
proc device {name type x y args} {
    generate $name $type $x $y $args
    if {!$::mirror} {
        return
    }
    select cell $name
    lassign [box values] left bottom right top
    select clear
    set scale 0.005
    set twin_x [expr {-$right*$scale - ($left*$scale - $x)}]
    generate ${name}_n $type $twin_x $y $args
    select cell ${name}_n
    sideways
    select clear
}

# trunks: vertical metal4, shared nets on the axis, P nets left of the rows

set gap 12.0
array set trunk {VSS 0.0 VDD -1.6 VBP -3.2 TAIL -4.8}
set trunk_x0 -38.0
set index 0
foreach net {XP YP O1P OP} {
    set trunk($net) [expr {$trunk_x0 - 1.6*$index}]
    incr index
}

proc to_trunk {net y} {
    via3 $::trunk($net) $y
    if {![info exists ::trunk_bottom($net)] || $y < $::trunk_bottom($net)} {
        set ::trunk_bottom($net) $y
    }
    if {![info exists ::trunk_top($net)] || $y > $::trunk_top($net)} {
        set ::trunk_top($net) $y
    }
}

# transistor rows
#
# Every unit is a single-finger device with its own guard ring, P side units from the axis
# outwards. Units abut, so the rings merge, and a metal1 strip on the top side of the rings
# joins both halves. Source, gate and drain go up on metal2 to metal3 buses above the row.
# A shared net's bus spans the row, a P net's bus runs from the axis gap out to its trunk.
# A bus named "-" only keeps its place free, and a bus listed in inner ends at that
# distance from the axis.

proc stub {x y bus_y} {
    rect m2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $bus_y
    via2 $x $bus_y
}

proc mos_row {name type w l y0 units buses {inner {}}} {
    set pmos [string match *pfet* $type]
    set half_x [expr {$l/2. + 0.715}]
    set half_y [expr {$w/2. + ($pmos ? 0.83 : 0.785)}]
    set stripe_x [expr {$l/2. + 0.145}]
    set gate_y [expr {$w/2. + ($pmos ? 0.32 : 0.275)}]
    set pitch [expr {2*$half_x}]
    set ring_y [expr {$y0 + 2*$half_y}]
    set body [expr {$pmos ? "VDD" : "VSS"}]

    set k 0
    foreach net $buses {
        set bus($net) [expr {$ring_y + 1.3 + 1.3*$k}]
        set ::bus_y($name,$net) $bus($net)
        incr k
    }

    set index 0
    foreach unit $units {
        lassign $unit drain gate source
        set left [expr {-$::gap/2. - ($index + 1)*$pitch}]
        device $name$index $type $left $y0 w $w l $l nf 1 viagt 50
        set cx [expr {$left + $half_x}]
        set cy [expr {$y0 + $half_y}]
        set via_y [expr {$cy + $w/2. - 0.215}]
        via1 [expr {$cx - $stripe_x}] $via_y
        stub [expr {$cx - $stripe_x}] $via_y $bus($source)
        via1 [expr {$cx + $stripe_x}] $via_y
        stub [expr {$cx + $stripe_x}] $via_y $bus($drain)
        via1 $cx [expr {$cy + $gate_y}] 1
        stub $cx [expr {$cy + $gate_y}] $bus($gate)
        incr index
    }
    set outer [expr {-$::gap/2. - $index*$pitch}]
    set ::row_outer($name) $outer

    # rings to the body bus
    rect m1 [expr {$outer - 1.0}] [expr {$ring_y - 0.115}] [expr {-$outer + 1.0}] [expr {$ring_y + 0.115}]
    via1 [expr {$outer - 0.6}] $ring_y 1
    stub [expr {$outer - 0.6}] $ring_y $bus($body)

    foreach net $buses {
        if {$net eq "-"} {
            continue
        }
        set y $bus($net)
        if {$net in $::shared_nets} {
            rect m3 [expr {$outer - 1.0}] [expr {$y - 0.3}] [expr {-$outer + 1.0}] [expr {$y + 0.3}]
            if {[info exists ::trunk($net)]} {
                to_trunk $net $y
            }
        } else {
            set start [expr {$outer - 1.0}]
            if {[info exists ::trunk($net)]} {
                set start [expr {min($start, $::trunk($net) - 0.4)}]
                to_trunk $net $y
            }
            set end [expr {-$::gap/2. - 0.1}]
            if {[dict exists $inner $net]} {
                set end [expr {-[dict get $inner $net]}]
            }
            rect m3 $start [expr {$y - 0.3}] $end [expr {$y + 0.3}]
        }
    }
    return [expr {$bus([lindex $buses end]) + 1.6}]
}

set y 0.0
set y [mos_row tail sky130_fd_pr__nfet_01v8 2 2 $y [lrepeat 2 {TAIL VBN VSS}] {VSS TAIL VBN}]
port_label VBN m3 0 $bus_y(tail,VBN)

# input pair: a common-centroid quad across the axis
#
# The lower row holds M1N left and M1P right, the upper row M1P left and M1N right. Gates
# and drains of each row meet on split buses, and the two halves of each net join through
# a crossing in the axis gap: verticals at +-g1 and +-g2 (gates) and +-g3 and +-g4
# (drains) that run the whole height, and horizontals in the channel between the rows.
# Only the horizontals are not mirrored.

set g1 0.6
set g2 1.4
set g3 4.2
set g4 5.0
set y [mos_row pair_low sky130_fd_pr__nfet_01v8_lvt 2 1 $y [lrepeat 1 {XP AN TAIL}] \
    {VSS TAIL AN XP - - - - - - -} [dict create AN [expr {$g2 - 0.25}] XP [expr {$g4 - 0.25}]]]
set y [mos_row pair_high sky130_fd_pr__nfet_01v8_lvt 2 1 $y [lrepeat 1 {XN AP TAIL}] \
    {VSS TAIL AP XN} [dict create AP [expr {$g1 - 0.25}] XN [expr {$g3 - 0.25}]]]

proc crossing {top_y bottom_y net_y other_y upper lower} {
    foreach x [list $upper $lower] {
        rect m2 [expr {-$x - 0.15}] $bottom_y [expr {-$x + 0.15}] $top_y
    }
    via2 -$upper $top_y
    via2 $lower $bottom_y
    unmirrored {
        rect m3 [expr {-$upper - 0.25}] [expr {$net_y - 0.25}] [expr {$lower + 0.25}] [expr {$net_y + 0.25}]
        rect m3 [expr {-$lower - 0.25}] [expr {$other_y - 0.25}] [expr {$upper + 0.25}] [expr {$other_y + 0.25}]
        foreach {x y} [list -$upper $net_y $lower $net_y $upper $other_y -$lower $other_y] {
            via2 $x $y
        }
    }
}

# The horizontals are 2.6 um apart: at 1.3 um the unmirrored part alone left AP 0.06 fF
# more coupling to XP than AN has to XN.
set channel [expr {$bus_y(pair_low,XP) + 1.3}]
crossing $bus_y(pair_high,AP) $bus_y(pair_low,AN) [expr {$channel + 7.8}] $channel $g1 $g2
crossing $bus_y(pair_high,XN) $bus_y(pair_low,XP) [expr {$channel + 5.2}] [expr {$channel + 2.6}] $g3 $g4
port_label AP m3 [expr {$row_outer(pair_high) - 0.5}] $bus_y(pair_high,AP)

# output-to-input cross coupling
#
# Each output still reaches its own input through its open auto-zero switch. With nothing
# from each output to the other input, the offset left at release moved with the level at
# which auto-zero ended, 18 uV over the refresh bench's 0.8 V at tt. AN is carried out
# below the pair to end short of the OP trunk, which comes down to meet it, and by the
# mirror AP meets ON. The 0.8 um gap gives 0.020 fF and a spread of 10 uV. Keep it under
# 0.027 fF: the loop bench breaks the outputs outside the core, so this coupling closes a
# positive loop around the amplifier there, and at 0.033 fF it read pm_deg -180.

set cross_gap 0.8
set gate_y $bus_y(pair_low,AN)
set cross_y [expr {$gate_y - 2.6}]
set jog_x [expr {$row_outer(pair_low) - 2.0}]
rect m3 [expr {$jog_x - 0.3}] [expr {$gate_y - 0.3}] [expr {$row_outer(pair_low) - 0.9}] [expr {$gate_y + 0.3}]
rect m3 [expr {$jog_x - 0.3}] [expr {$cross_y - 0.3}] [expr {$jog_x + 0.3}] [expr {$gate_y + 0.3}]
rect m3 [expr {$trunk(OP) + 0.4 + $cross_gap}] [expr {$cross_y - 0.3}] [expr {$jog_x + 0.3}] [expr {$cross_y + 0.3}]
set trunk_bottom(OP) [expr {$cross_y + 0.2}]

set y [mos_row sink sky130_fd_pr__nfet_01v8 2 2 $y [lrepeat 8 {YP CMC1 VSS}] {CMC1 VSS YP}]
port_label CMC1 m3 0 $bus_y(sink,CMC1)
set y [mos_row ncasc sky130_fd_pr__nfet_01v8 6 1 $y [lrepeat 2 {O1P VBNC YP}] {VSS YP VBNC O1P}]
port_label VBNC m3 0 $bus_y(ncasc,VBNC)
set y [mos_row driver sky130_fd_pr__nfet_01v8 2.5 0.5 $y [lrepeat 8 {OP O1P VSS}] {O1P VSS OP}]
set driver_vss $bus_y(driver,VSS)
set y [mos_row cmctl sky130_fd_pr__nfet_01v8 4 2 $y [lrepeat 4 {OP CMC2 VSS}] {CMC2 VSS OP}]
port_label CMC2 m3 0 $bus_y(cmctl,CMC2)
set y [expr {$y + 1.0}]
set y [mos_row source sky130_fd_pr__pfet_01v8 2 1 $y [lrepeat 10 {XP VBP VDD}] {VBP VDD XP}]
set y [mos_row pcasc sky130_fd_pr__pfet_01v8_lvt 6 1 $y [lrepeat 4 {O1P VBPC XP}] {VDD XP VBPC O1P}]
port_label VBPC m3 0 $bus_y(pcasc,VBPC)
set y [mos_row load_low sky130_fd_pr__pfet_01v8 2 1 $y [lrepeat 12 {OP VBP VDD}] {VBP VDD OP}]
set y [mos_row load_high sky130_fd_pr__pfet_01v8 2 1 $y [lrepeat 12 {OP VBP VDD}] {VBP VDD OP}]
set transistor_top $y

# MIM units
#
# A 15.66 um unit is 17.52 by 16.06 um. Its top plate goes up on a metal4 tab to a metal5
# line above it, its bottom plate down on a metal3 tab to a metal2 line below it. A unit
# drawn flipped has its tabs mirrored. Dummies have both plates joined.

set unit_pitch 20.0
set row_pitch 23.5

proc line_y {row_y which} {
    switch $which {
        top1 {return [expr {$row_y + 17.86}]}
        top2 {return [expr {$row_y + 21.46}]}
        bottom1 {return [expr {$row_y - 1.2}]}
        bottom2 {return [expr {$row_y - 2.6}]}
    }
}

proc top_tab_x {left flipped} {
    return [expr {$flipped ? $left + 12.49 : $left + 5.03}]
}

proc bottom_tab_x {left flipped} {
    return [expr {$flipped ? $left + 6.49 : $left + 11.03}]
}

proc mim_unit {name left y0 unit flipped} {
    device $name sky130_fd_pr__cap_mim_m3_1 $left $y0 w 15.66 l 15.66
    if {$flipped} {
        select cell $name
        sideways
        select clear
    }
    set ox [expr {$left + 8.76}]
    set oy [expr {$y0 + 8.03}]
    if {$unit eq "dummy"} {
        if {$flipped} {
            rect m4 [expr {$ox - 8.4}] [expr {$oy - 1.0}] [expr {$ox - 6.8}] [expr {$oy + 1.0}]
        } else {
            rect m4 [expr {$ox + 6.8}] [expr {$oy - 1.0}] [expr {$ox + 8.4}] [expr {$oy + 1.0}]
        }
        return
    }
    lassign $unit top bottom
    set top_y [line_y $y0 $top]
    set tab_x [top_tab_x $left $flipped]
    rect m4 [expr {$tab_x - 1.0}] [expr {$oy + 7.0}] [expr {$tab_x + 1.0}] [expr {$top_y + 0.71}]
    via4 $tab_x $top_y
    set bottom_y [line_y $y0 $bottom]
    set tab_x [bottom_tab_x $left $flipped]
    rect m3 [expr {$tab_x - 0.4}] [expr {$bottom_y - 0.25}] [expr {$tab_x + 0.4}] [expr {$oy - 7.5}]
    via2 $tab_x $bottom_y
}

proc top_line {x1 x2 y} {
    rect m5 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
}

proc bottom_line {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Miller capacitors, 2 by 2 units a side beside the second stage, and their nulling
# resistors between the units and the trunks

set miller_right -50.0
set miller_y0 [expr {$driver_vss + 8.0}]
set resistor_x -47.3
for {set row 0} {$row < 2} {incr row} {
    set row_y [expr {$miller_y0 + $row*$row_pitch}]
    for {set column 0} {$column < 2} {incr column} {
        set left [expr {$miller_right - 17.52 - $column*$unit_pitch}]
        mim_unit miller${row}_$column $left $row_y {top1 bottom1} 0
    }
    set miller_left [expr {$miller_right - 17.52 - $unit_pitch}]
    top_line [expr {$miller_left - 1.0}] [expr {$resistor_x + 2.27}] [line_y $row_y top1]
    set op_y [line_y $row_y bottom1]
    bottom_line [expr {$miller_left - 1.0}] [expr {$trunk(OP) + 0.4}] $op_y
    via2 $trunk(OP) $op_y
    to_trunk OP $op_y
}
set zp_top [line_y [expr {$miller_y0 + $row_pitch}] top1]

# res_high_po 1.41 um wide; pads 4.68 um above and below the centre, which sits on the
# drivers' VSS bus, carried out to here
rect m3 [expr {$resistor_x - 0.3}] [expr {$driver_vss - 0.3}] $row_outer(driver) [expr {$driver_vss + 0.3}]
device rzp sky130_fd_pr__res_high_po_1p41 $resistor_x [expr {$driver_vss - 6.325}] l 7.36 viagl 100
set cx [expr {$resistor_x + 1.27}]
set pad_y [expr {$driver_vss + 4.68}]
via1 $cx $pad_y
via2 $cx $pad_y
via3 $cx $pad_y
via4 $cx $pad_y
rect m5 [expr {$cx - 1.0}] [expr {$pad_y - 0.8}] [expr {$cx + 1.0}] [expr {$zp_top + 1.0}]
set pad_y [expr {$driver_vss - 4.68}]
via1 $cx $pad_y
rect m2 $cx [expr {$pad_y - 0.2}] [expr {$trunk(O1P) + 0.25}] [expr {$pad_y + 0.2}]
via2 $trunk(O1P) $pad_y
to_trunk O1P $pad_y
via1 $resistor_x $driver_vss
via2 $resistor_x $driver_vss

# trunks and their port labels
foreach net [array names trunk] {
    set x $trunk($net)
    rect m4 [expr {$x - 0.4}] [expr {$trunk_bottom($net) - 0.5}] [expr {$x + 0.4}] [expr {$trunk_top($net) + 0.5}]
}
foreach net {VSS VDD VBP O1P OP} {
    port_label $net m4 $trunk($net) [expr {$trunk_top($net) - 0.25}]
}

# CF array: 16 units a side in a checkerboard inside a ring of dummies
#
# The left half is drawn and mirrored. Each active row has two top lines (metal5) and two
# bottom lines (metal2), and on the left the P units take the inner ones (top1, bottom1)
# and the N units the outer ones, so on the right it is the other way round. Each line runs
# to a spine outside the array, S spines on metal4 and F spines on metal3, inner spine for
# the inner line.

set columns 10
set rows 6
set cf_width [expr {$columns*$unit_pitch - 2.48}]
set cf_x0 [expr {-$cf_width/2.}]
set cf_right [expr {$cf_width/2.}]
set cf_y0 [expr {$transistor_top + 10.0}]
set top_row_y [expr {$cf_y0 + ($rows - 1)*$row_pitch}]
set first_active [expr {$cf_y0 + $row_pitch}]
set last_active [expr {$cf_y0 + ($rows - 2)*$row_pitch}]

array set spine [list SP [expr {$cf_x0 - 4.0}] SN [expr {$cf_x0 - 7.0}] \
    FP [expr {$cf_x0 - 9.5}] FN [expr {$cf_x0 - 11.0}]]
set bridge_p [expr {$top_row_y + 8.03}]
set bridge_n [expr {$cf_y0 + 8.03}]

for {set row 0} {$row < $rows} {incr row} {
    set row_y [expr {$cf_y0 + $row*$row_pitch}]
    set active_row [expr {$row > 0 && $row < $rows - 1}]
    set p_end -1000
    set n_end -1000
    for {set column 0} {$column < $columns/2} {incr column} {
        set left [expr {$cf_x0 + $column*$unit_pitch}]
        if {!$active_row || $column == 0} {
            mim_unit cf${row}_$column $left $row_y dummy 0
        } elseif {($row + $column) % 2 == 0} {
            mim_unit cf${row}_$column $left $row_y {top1 bottom1} 0
            set p_end [expr {max($p_end, [bottom_tab_x $left 0])}]
        } else {
            mim_unit cf${row}_$column $left $row_y {top2 bottom2} 0
            set n_end [expr {max($n_end, [bottom_tab_x $left 0])}]
        }
    }
    if {$active_row} {
        top_line [expr {$spine(SP) - 0.8}] [expr {$p_end + 1.0}] [line_y $row_y top1]
        top_line [expr {$spine(SN) - 0.8}] [expr {$n_end + 1.0}] [line_y $row_y top2]
        bottom_line [expr {$spine(FP) - 0.4}] [expr {$p_end + 0.4}] [line_y $row_y bottom1]
        bottom_line [expr {$spine(FN) - 0.4}] [expr {$n_end + 0.4}] [line_y $row_y bottom2]
        foreach {net which} {SP top1 SN top2} {
            via4 $spine($net) [line_y $row_y $which]
        }
        foreach {net which} {FP bottom1 FN bottom2} {
            via2 $spine($net) [line_y $row_y $which]
        }
    }
}

# spines and bridges
#
# Each net has a spine on both sides, joined by a bridge over the middle of a dummy row, P
# at the top and N at the bottom, so no bridge crosses a spine. The lines sit high in the
# array, so a spine that runs down to its bridge is longer than its mirror that runs up.
# The shorter one is carried on past its lines by the difference.

set line_span(SP) [list [line_y $first_active top1] [line_y $last_active top1]]
set line_span(SN) [list [line_y $first_active top2] [line_y $last_active top2]]
set line_span(FP) [list [line_y $first_active bottom1] [line_y $last_active bottom1]]
set line_span(FN) [list [line_y $first_active bottom2] [line_y $last_active bottom2]]

proc spine_line {layer x low high bridge_y} {
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.5}] [expr {$low - 0.25}] [expr {$x + 0.5}] [expr {$high + 0.25}]
        via4 $x $bridge_y
    } else {
        rect m3 [expr {$x - 0.4}] [expr {$low - 0.25}] [expr {$x + 0.4}] [expr {$high + 0.25}]
        via2 $x $bridge_y
    }
}

unmirrored {
    foreach {p_net layer} {SP m4 FP m3} {
        set n_net [twin $p_net]
        foreach lines_of [list $p_net $n_net] {
            # P spine at x, N spine at its mirror, both serving the same lines of the left half
            set x [expr {$lines_of eq $p_net ? $spine($p_net) : -$spine($n_net)}]
            lassign $line_span($lines_of) first last
            set p_low $first
            set p_high $bridge_p
            set n_low $bridge_n
            set n_high $last
            set difference [expr {($n_high - $n_low) - ($p_high - $p_low)}]
            if {$difference > 0} {
                set p_low [expr {$p_low - $difference}]
            } else {
                set n_high [expr {$n_high - $difference}]
            }
            spine_line $layer $x $p_low $p_high $bridge_p
            spine_line $layer [expr {-$x}] $n_low $n_high $bridge_n
        }
        set p_left $spine($p_net)
        set p_right [expr {-$spine($n_net)}]
        if {$layer eq "m4"} {
            rect m5 [expr {$p_left - 0.8}] [expr {$bridge_p - 0.8}] [expr {$p_right + 0.8}] [expr {$bridge_p + 0.8}]
            rect m5 [expr {-$p_right - 0.8}] [expr {$bridge_n - 0.8}] [expr {-$p_left + 0.8}] [expr {$bridge_n + 0.8}]
        } else {
            rect m2 [expr {$p_left - 0.4}] [expr {$bridge_p - 0.4}] [expr {$p_right + 0.4}] [expr {$bridge_p + 0.4}]
            rect m2 [expr {-$p_right - 0.4}] [expr {$bridge_n - 0.4}] [expr {-$p_left + 0.4}] [expr {$bridge_n + 0.4}]
        }
    }
}
port_label SP m4 $spine(SP) [expr {[line_y $first_active top1] + 3.0}]
port_label FP m3 $spine(FP) [expr {[line_y $first_active bottom1] + 3.0}]

# dummy ring: metal3 between neighbours, tied to the VSS trunk below the array
for {set column 0} {$column < $columns/2} {incr column} {
    set gap_x [expr {$cf_x0 + $column*$unit_pitch + 17.52}]
    rect m3 $gap_x $cf_y0 [expr {$gap_x + 2.48}] [expr {$cf_y0 + 16.06}]
    rect m3 $gap_x $top_row_y [expr {$gap_x + 2.48}] [expr {$top_row_y + 16.06}]
}
for {set row 0} {$row < $rows - 1} {incr row} {
    set gap_y [expr {$cf_y0 + $row*$row_pitch + 16.06}]
    rect m3 $cf_x0 $gap_y [expr {$cf_x0 + 17.52}] [expr {$gap_y + $row_pitch - 16.06}]
}
rect m3 $cf_x0 [expr {$cf_y0 - 1.5}] $cf_right [expr {$cf_y0 + 0.1}]
via3 0 [expr {$cf_y0 - 0.8}]
rect m4 -0.4 $trunk_top(VSS) 0.4 [expr {$cf_y0 - 0.5}]

# input capacitors: a quad above the CF array, on the axis
#
# Ci1P and Ci2P on top and Ci2N and Ci1N below, so Ci1 and Ci2 share a centroid. Each
# pair is mirrored about the quad's vertical axis, with the bottom-plate contacts on the
# outer sides. Top plates meet across the axis and leave along it, and the bottom plates
# leave from the outer corners, P upwards and N downwards. The quad is symmetric under a
# half turn that swaps P and N.

set quad_x 0.0
set quad_y [expr {$top_row_y + 16.06 + 26.0}]
set quad_gap 3.0
set ci1 {w 7.64 l 8.84}
set ci2 {w 7.64 l 8.91}

proc quad_unit {name x y size flip} {
    set half_l [expr {[dict get $size l]/2. + 0.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 4.75}] [expr {$y - $half_l}] {*}$size
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc quad_pair {y first second top bottom1 bottom2 direction} {
    set left_x [expr {$::quad_x - $::quad_gap/2. - 4.75}]
    set right_x [expr {$::quad_x + $::quad_gap/2. + 4.75}]
    quad_unit [string tolower c$bottom1] $left_x $y [set ::[lindex $first 0]] 1
    quad_unit [string tolower c$bottom2] $right_x $y [set ::[lindex $second 0]] 0

    set end_y [expr {$y + $direction*12.0}]
    set bridge_y [expr {$y + $direction*2.75}]
    rect m4 [expr {$left_x + 3.0}] [expr {$bridge_y - 0.75}] [expr {$right_x - 3.0}] [expr {$bridge_y + 0.75}]
    rect m4 [expr {$::quad_x - 0.5}] [expr {min($bridge_y, $end_y)}] [expr {$::quad_x + 0.5}] [expr {max($bridge_y, $end_y)}]
    port_label $top m4 $::quad_x $end_y

    set strip_y [expr {$y + $direction*4.0}]
    foreach {x net} [list [expr {$left_x - 4.49}] $bottom1 [expr {$right_x + 4.49}] $bottom2] {
        rect m4 [expr {$x - 0.24}] [expr {min($strip_y, $end_y)}] [expr {$x + 0.24}] [expr {max($strip_y, $end_y)}]
        port_label $net m4 $x $end_y
    }
}

unmirrored {
    quad_pair [expr {$quad_y + 6.0}] ci1 ci2 TP B1P B2P 1
    quad_pair [expr {$quad_y - 6.0}] ci2 ci1 TN B2N B1N -1
}

# checks and output

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    foreach {rule places} [drc listall why] {
        kit_puts stderr "DRC: $rule ([llength $places])"
    }
    fail "$errors Magic DRC errors"
}
gds write $gds_file
quit -noprompt
